//==============================================================================
// sequencer.sv  Wake-up sequencer for the modulator
//==============================================================================
`timescale 1ns/1ps

module sequencer (
  input  logic clk,
  input  logic pd,
  input  logic bit_d,
  output logic int_reset,
  output logic ready,
  output logic dout
);

  // edge count since pd fell
  logic [5:0] count;
  logic       keep;

  // Edge 49 is the first whose decision is kept.
  assign keep = ready | (count == 6'd48);

  // The count holds at 49 once ready is set.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      count     <= '0;
      int_reset <= 1'b1;
      ready     <= 1'b0;
      dout      <= 1'b0;
    end else begin
      if (!ready)
        count <= count + 6'd1;
      int_reset <= (count < 6'd31);
      ready     <= keep;
      dout      <= keep & bit_d;
    end
  end

endmodule
