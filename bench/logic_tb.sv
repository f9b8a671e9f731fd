//==============================================================================
// logic_tb.sv  Self-checking sequencer bench around the loop model
//==============================================================================
`timescale 1ns/1ps

module logic_tb;

  localparam realtime PERIOD      = 48.83;
  localparam realtime NEAR        = 1.0;
  localparam realtime CHIP_LEAD   = PERIOD - 0.1;
  localparam int      RESET_EDGES = 32;
  localparam int      READY_EDGE  = 49;
  localparam int      EDGES       = 100;

  // pd is high from time 0 with no edge, as a chip powers up
  logic clk = 1'b0;
  logic pd  = 1'b1;
  logic bit_d, int_reset, ready, dout;
  real  iin = 6e-6;

  sequencer       dut  (.clk, .pd, .bit_d, .int_reset, .ready, .dout);
  modulator_model loop (.clk, .pd, .int_reset, .iin, .bit_d);

  //----------------------------------------------------------------------------
  // Bookkeeping
  //----------------------------------------------------------------------------
  int      checks   = 0;
  int      failures = 0;
  realtime next_edge;

  // levels seen 1 ns before counted edges 1 to EDGES
  logic seen_reset [1:EDGES];
  logic seen_ready [1:EDGES];
  logic seen_dout  [1:EDGES];
  logic seen_bit   [1:EDGES];

  task automatic judge(input string name, input bit passed, input string detail);
    checks++;
    if (passed) begin
      $display("pass %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  //----------------------------------------------------------------------------
  // Unknown outputs once reset has been applied
  //----------------------------------------------------------------------------
  bit         watching = 1'b0;
  logic [2:0] unknown  = '0;

  function automatic void note_unknown();
    if (!watching) return;
    if ($isunknown(int_reset) && !unknown[0]) begin
      unknown[0] = 1'b1;
      $display("UNKNOWN int_reset at %0.3f ns", $realtime);
    end
    if ($isunknown(ready) && !unknown[1]) begin
      unknown[1] = 1'b1;
      $display("UNKNOWN ready at %0.3f ns", $realtime);
    end
    if ($isunknown(dout) && !unknown[2]) begin
      unknown[2] = 1'b1;
      $display("UNKNOWN dout at %0.3f ns", $realtime);
    end
  endfunction

  always @(int_reset, ready, dout) note_unknown();

  //----------------------------------------------------------------------------
  // Clock and power-down, as the chip's clock generator drives them
  //----------------------------------------------------------------------------
  // clk edges at next_edge and every period after; the levels are sampled
  // 1 ns before each edge, where bit_d is settled
  task automatic run_edges(input int first, input int last);
    for (int k = first; k <= last; k++) begin
      #(next_edge - 1.0 - $realtime);
      if (k >= 1 && k <= EDGES) begin
        seen_reset[k] = int_reset;
        seen_ready[k] = ready;
        seen_dout[k]  = dout;
        seen_bit[k]   = bit_d;
      end
      #1.0 clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      next_edge += PERIOD;
    end
  endtask

  // pd falls now, and the first clk edge follows after lead
  task automatic release_pd(input realtime lead);
    pd = 1'b0;
    next_edge = $realtime + lead;
  endtask

  // pd rises now; the outputs must be reset within 1 ns
  task automatic assert_pd(input string name);
    pd = 1'b1;
    #1.0;
    judge({name, ".entry"}, int_reset === 1'b1 && ready === 1'b0 && dout === 1'b0,
          $sformatf("int_reset %b, ready %b, dout %b 1 ns after pd rose",
                    int_reset, ready, dout));
  endtask

  //----------------------------------------------------------------------------
  // Wake-up checks over the counted edges after a release
  //----------------------------------------------------------------------------
  task automatic check_wakeup(input string name);
    int  edge_found;
    bit  ones, zeros;

    // int_reset high through edge 32
    edge_found = 0;
    for (int k = 1; k <= EDGES; k++)
      if (edge_found == 0 && seen_reset[k] !== (k <= RESET_EDGES)) edge_found = k;
    judge({name, ".reset_edges"}, edge_found == 0,
          $sformatf("int_reset was %b at edge %0d", seen_reset[edge_found], edge_found));

    // ready rises on edge 49 and stays high
    edge_found = 0;
    for (int k = 1; k <= EDGES; k++)
      if (edge_found == 0 && seen_ready[k] !== (k > READY_EDGE)) edge_found = k;
    judge({name, ".ready_edge"}, edge_found == 0,
          $sformatf("ready was %b at edge %0d", seen_ready[edge_found], edge_found));

    // dout held at 0 until ready
    edge_found = 0;
    for (int k = 1; k <= READY_EDGE; k++)
      if (edge_found == 0 && seen_dout[k] !== 1'b0) edge_found = k;
    judge({name, ".dout_held"}, edge_found == 0,
          $sformatf("dout was %b at edge %0d", seen_dout[edge_found], edge_found));

    // The decision registered on edge k leaves on dout after it. The first
    // kept one, on edge 49, is the seventeenth after the release of reset.
    edge_found = 0;
    for (int k = READY_EDGE; k < EDGES; k++)
      if (edge_found == 0 && seen_dout[k + 1] !== seen_bit[k]) edge_found = k;
    judge({name, ".first_kept"}, edge_found == 0,
          $sformatf("dout after edge %0d was %b, the decision %b", edge_found,
                    seen_dout[edge_found + 1], seen_bit[edge_found]));

    // the kept decisions must hold both levels, or a slip of one edge hides
    ones  = 1'b0;
    zeros = 1'b0;
    for (int k = READY_EDGE; k <= EDGES; k++) begin
      ones  |= seen_bit[k] === 1'b1;
      zeros |= seen_bit[k] === 1'b0;
    end
    judge({name, ".decisions_vary"}, ones && zeros,
          "bit_d held one level over the kept decisions");
  endtask

  //----------------------------------------------------------------------------
  // Cases
  //----------------------------------------------------------------------------
  initial begin
    // The RTL's reset is edge-triggered, so its run dips pd as the
    // whole-circuit benches do; the gate-level run keeps pd high from time 0.
    if ($test$plusargs("pd_edge")) begin
      #1.0 pd = 1'b0;
      #1.0 pd = 1'b1;
    end
    #1.0;
    watching = 1'b1;
    note_unknown();
    judge("power_up.entry", int_reset === 1'b1 && ready === 1'b0 && dout === 1'b0,
          $sformatf("int_reset %b, ready %b, dout %b in power-down", int_reset, ready, dout));

    // power-up, release at the far end of the window
    #(200.0 - $realtime);
    release_pd(PERIOD);
    run_edges(1, EDGES);
    check_wakeup("power_up");

    // pd in the middle of a conversion, clk stopped, chip's own release
    assert_pd("mid_conversion");
    #(3 * PERIOD);
    release_pd(CHIP_LEAD);
    run_edges(1, EDGES);
    check_wakeup("mid_conversion");

    // release at the near end of the window
    assert_pd("window_near");
    #(2 * PERIOD);
    release_pd(NEAR);
    run_edges(1, EDGES);
    check_wakeup("window_near");

    // a pulse of 10 ns while the count runs, clk running
    assert_pd("restart");
    #(2 * PERIOD);
    release_pd(PERIOD);
    run_edges(1, 20);
    assert_pd("pulse_in_count");
    #9.0;
    release_pd(next_edge - $realtime);
    run_edges(1, EDGES);
    check_wakeup("pulse_in_count");

    // a pulse of 2 ns after ready, clk running
    assert_pd("pulse_after_ready");
    #1.0;
    release_pd(next_edge - $realtime);
    run_edges(1, EDGES);
    check_wakeup("pulse_after_ready");

    #(PERIOD);
    $display("summary checks=%0d failures=%0d unknown_outputs=%0d",
             checks, failures, $countones(unknown));
    $finish;
  end

endmodule
