//==============================================================================
// model_bench.sv  Model and sequencer from power-down, bits to a file
//==============================================================================
`timescale 1ns/1ps

module model_bench;

  // pd falls at 300 ns and the first clk edge follows one period later, as
  // in bench/convert.sp; clk rises in the middle of phi1
  localparam real PERIOD  = 48.83;
  localparam real RELEASE = 300.0;
  localparam real PI      = 3.141592653589793;

  logic clk = 1'b0;
  logic pd  = 1'b0;
  logic int_reset, ready, dout, bit_d;
  real  iin;

  real    level    = 6e-6;     // A
  real    peak     = 0.0;      // A
  integer tone_bin = 0;
  integer samples  = 256;
  integer lead     = 0;        // kept outputs dropped before the record
  string  path     = "model_bits.txt";

  sequencer       sequencer (.clk, .pd, .bit_d, .int_reset, .ready, .dout);
  modulator_model model     (.clk, .pd, .int_reset, .iin, .bit_d);

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------
  // The tone runs from the first edge and makes tone_bin periods in every
  // samples clock periods, so any record of that length is coherent.
  integer edge_count = 0;

  function automatic real light(integer edge_number);
    return level + peak * $sin(2.0 * PI * tone_bin * edge_number / samples);
  endfunction

  initial begin
    if ($value$plusargs("level=%g", level)) ;
    if ($value$plusargs("peak=%g", peak)) ;
    if ($value$plusargs("tone_bin=%d", tone_bin)) ;
    if ($value$plusargs("samples=%d", samples)) ;
    if ($value$plusargs("lead=%d", lead)) ;
    if ($value$plusargs("out=%s", path)) ;
    iin = light(1);

    // pd pulses at the start so the sequencer's reset sees an edge
    #1 pd = 1'b1;
    #(RELEASE - 1.0) pd = 1'b0;
    #(PERIOD / 2.0);
    forever begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
    end
  end

  //----------------------------------------------------------------------------
  // Record
  //----------------------------------------------------------------------------
  // ready rises on the edge of the first kept output; lead outputs from it
  // are dropped, and the next samples are written as 0 and 1, 64 a line.
  integer file, kept = 0, written = 0;

  initial begin
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "model_bench: cannot write %s", path);
    $fwrite(file, "bits %0d\n", samples);
  end

  // The light changes in phi2, so the model's phi1 sample at the next rising
  // edge reads it without a race.
  always @(posedge clk)
    edge_count = edge_count + 1;

  always @(negedge clk) begin
    iin = light(edge_count + 1);
    if (ready === 1'b1) begin
      if (kept >= lead) begin
        if (dout !== 1'b0 && dout !== 1'b1)
          $fatal(1, "model_bench: dout is unknown after ready");
        $fwrite(file, "%0d", dout);
        written = written + 1;
        if (written % 64 == 0 || written == samples)
          $fwrite(file, "\n");
        if (written == samples) begin
          $fwrite(file, "end\n");
          $fclose(file);
          $finish;
        end
      end
      kept = kept + 1;
    end
  end

endmodule
