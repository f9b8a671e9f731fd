//==============================================================================
// modulator.sv  Real-number model of the modulator's loop
//==============================================================================
`timescale 1ns/1ps

module modulator_model (
  input  logic clk,        // 20.48 MHz; rises in the middle of phi1, falls in the middle of phi2
  input  logic pd,         // power-down, high: state held at reset, bit_d 0
  input  logic int_reset,  // from the sequencer
  input  real  iin,        // photodiode current, A
  output logic bit_d
);

  //----------------------------------------------------------------------------
  // Parameters, the plan's ideal loop unless a file names others
  //----------------------------------------------------------------------------
  // Currents in A, positive where they raise an integrator's state. The
  // input stage draws input1_current + input1_gain * (iin - input_reference)
  // from the first summing node, the DAC sources dac1_high with the bit at 1
  // and dac1_low with it at 0, and the first integrator's copy draws
  // copy_gain * x1 + copy_offset from the second.
  real input_reference      = 0.0;
  real input1_current       = 0.0;
  real input1_gain          = 1.0;
  real input2_current       = 0.0;
  real input2_gain          = 0.5;
  real input_pole           = 0.0;        // s
  real dac1_high            = 22.5e-6;
  real dac1_low             = -2.5e-6;
  real dac2_high            = 11.25e-6;
  real dac2_low             = -1.25e-6;
  real offset1              = 0.0;
  real offset2              = 0.0;
  real leak1                = 0.0;        // state lost a cycle
  real leak2                = 0.0;
  real settling1            = 0.0;        // step left unsettled
  real settling2            = 0.0;
  real copy_gain            = 0.1574;
  real copy_offset          = 0.0;
  real threshold_after_zero = 0.0;        // second integrator's state, A
  real threshold_after_one  = 0.0;
  real noise1_phase1        = 0.0;        // A rms a sample
  real noise1_phase2        = 0.0;
  real noise2_phase1        = 0.0;
  real noise2_phase2        = 0.0;
  real reference_noise      = 0.0;        // relative density below the corner, 1/rtHz
  real reference_corner     = 1.0e6;      // Hz

  integer seed  = 1;
  integer noise = 0;

  //----------------------------------------------------------------------------
  // Parameter file
  //----------------------------------------------------------------------------
  // A case on a string fails in Icarus, so the names are compared in turn.
  function automatic void set_parameter(string name, real value);
    if (name == "input_reference")                 input_reference      = value;
    else if (name == "input1_current")             input1_current       = value;
    else if (name == "input1_gain")                input1_gain          = value;
    else if (name == "input2_current")             input2_current       = value;
    else if (name == "input2_gain")                input2_gain          = value;
    else if (name == "input_pole")                 input_pole           = value;
    else if (name == "dac1_high")                  dac1_high            = value;
    else if (name == "dac1_low")                   dac1_low             = value;
    else if (name == "dac2_high")                  dac2_high            = value;
    else if (name == "dac2_low")                   dac2_low             = value;
    else if (name == "offset1")                    offset1              = value;
    else if (name == "offset2")                    offset2              = value;
    else if (name == "leak1")                      leak1                = value;
    else if (name == "leak2")                      leak2                = value;
    else if (name == "settling1")                  settling1            = value;
    else if (name == "settling2")                  settling2            = value;
    else if (name == "copy_gain")                  copy_gain            = value;
    else if (name == "copy_offset")                copy_offset          = value;
    else if (name == "threshold_after_zero")       threshold_after_zero = value;
    else if (name == "threshold_after_one")        threshold_after_one  = value;
    else if (name == "noise1_phase1")              noise1_phase1        = value;
    else if (name == "noise1_phase2")              noise1_phase2        = value;
    else if (name == "noise2_phase1")              noise2_phase1        = value;
    else if (name == "noise2_phase2")              noise2_phase2        = value;
    else if (name == "reference_noise")            reference_noise      = value;
    else if (name == "reference_corner")           reference_corner     = value;
    else
      $fatal(1, "modulator_model: unknown parameter %s", name);
  endfunction

  initial begin
    string path, line, name;
    integer file, fields, count;
    real value;

    if ($value$plusargs("model_seed=%d", seed))
      ;
    if ($value$plusargs("model_noise=%d", noise))
      ;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "modulator_model: cannot open %s", path);
      count = 0;
      while (!$feof(file)) begin
        line = "";
        if ($fgets(line, file) == 0)
          break;
        fields = $sscanf(line, "%s %g", name, value);
        if (fields == 2) begin
          set_parameter(name, value);
          count = count + 1;
        end else if (fields > 0) begin
          $fatal(1, "modulator_model: unreadable line in %s: %s", path, line);
        end
      end
      $fclose(file);
      if (count != 26)
        $fatal(1, "modulator_model: %s sets %0d of the 26 parameters", path, count);
    end
  end

  //----------------------------------------------------------------------------
  // Gaussian draws
  //----------------------------------------------------------------------------
  // $random gives 32-bit integers from the seed; two uniforms make one normal
  // draw by the Box-Muller transform.
  function automatic real uniform();
    integer draw;
    draw = $random(seed);
    return (($unsigned(draw) % 32'd2147483629) + 1.0) / 2147483630.0;
  endfunction

  function automatic real normal(real sigma);
    if (noise == 0 || sigma == 0.0)
      return 0.0;
    return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  //----------------------------------------------------------------------------
  // Loop
  //----------------------------------------------------------------------------
  real x1, x2;             // state held by copier b of each integrator, A
  real a1, a2;             // current held by copier a, minus the new state
  real light;              // input current after the input stage's pole
  real u1, u2;
  logic rst_a;

  localparam real PERIOD = 48.83e-9;

  initial begin
    x1 = 0.0; x2 = 0.0; a1 = 0.0; a2 = 0.0;
    light = 0.0;
    rst_a = 1'b1;
    bit_d = 1'b0;
  end

  // input stage, one pole over half a period
  function automatic real follow(real previous, real target);
    if (input_pole <= 0.0)
      return target;
    return previous + (target - previous) * (1.0 - $exp(-PERIOD / (2.0 * input_pole)));
  endfunction

  // reference noise, a slow relative error of both DAC levels
  // A first-order process per cycle whose density below the corner is
  // reference_noise: the reference's noise lies in and near the band, so
  // consecutive DAC outputs share it rather than drawing it afresh.
  real gain_error = 0.0;

  function automatic real next_gain_error(real previous);
    real pole;
    pole = $exp(-6.283185307179586 * reference_corner * PERIOD);
    return pole * previous
         + normal((1.0 - pole) * reference_noise * $sqrt(1.0 / (2.0 * PERIOD)));
  endfunction

  // phi1: copier a of each integrator samples its input and copier b's state
  always @(posedge clk) begin
    light = follow(light, iin);
    gain_error = next_gain_error(gain_error);
    if (!pd && !rst_a) begin
      u1 = input1_current + input1_gain * (light - input_reference) + offset1
         - (1.0 + gain_error) * (bit_d ? dac1_high : dac1_low);
      u2 = input2_current + input2_gain * (light - input_reference) + offset2
         - (1.0 + gain_error) * (bit_d ? dac2_high : dac2_low)
         + copy_gain * x1 + copy_offset;
      a1 = -((1.0 - leak1) * x1 + (1.0 - settling1) * u1) + normal(noise1_phase1);
      a2 = -((1.0 - leak2) * x2 + (1.0 - settling2) * u2) + normal(noise2_phase1);
    end
  end

  // phi2: rst_a follows int_reset from the fall of phi1; the comparator
  // decides on copier a of the second integrator at the fall of phi2, and
  // copier b of each integrator samples copier a
  always @(negedge clk) begin
    light = follow(light, iin);
    rst_a = pd | int_reset;
    if (pd || rst_a) begin
      x1 = 0.0; x2 = 0.0; a1 = 0.0; a2 = 0.0;
      bit_d = 1'b0;
    end else begin
      bit_d = (-a2 >= (bit_d ? threshold_after_one : threshold_after_zero));
      x1 = -a1 + normal(noise1_phase2);
      x2 = -a2 + normal(noise2_phase2);
    end
  end

  // power-down resets at once
  always @(posedge pd) begin
    x1 = 0.0; x2 = 0.0; a1 = 0.0; a2 = 0.0;
    rst_a = 1'b1;
    bit_d = 1'b0;
  end

endmodule
