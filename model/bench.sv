// Stand-alone testbench of the biquad model: a step or two tones in, one sample a cycle out.

`timescale 1ns / 1fs

module biquad_bench #(
    parameter real TCLK_NS = 31.25,
    parameter real GAP_NS = 0.95,
    parameter real ON_DELAY_NS = 1.0,
    parameter real CP = 0.085,
    parameter real A0 = 1800.0,
    parameter real VSAT_V = 0.8,
    parameter real TAU_TRANSFER1_NS = 1.7,
    parameter real DELAY_TRANSFER1_NS = 0.0,
    parameter real TAU_HOLD1_NS = 1.2,
    parameter real DELAY_HOLD1_NS = 0.0,
    parameter real TAU_TRANSFER2_NS = 1.4,
    parameter real DELAY_TRANSFER2_NS = 0.0,
    parameter real SLEW_V_PER_NS = 0.1,
    parameter real CM_SHIFT_PER_V = -0.14,
    parameter real CM_TAU_NS = 0.3
);

  localparam real TWO_PI = 6.283185307179586;

  logic phi1, phi2, phi1db, phi2db, rst;
  real vin, v1, vout, v1_cm, vout_cm;

  biquad_model_clock #(
      .TCLK_NS(TCLK_NS),
      .GAP_NS(GAP_NS),
      .ON_DELAY_NS(ON_DELAY_NS)
  ) clock (
      .*
  );

  biquad_model #(
      .CP(CP),
      .A0(A0),
      .VSAT_V(VSAT_V),
      .TAU_TRANSFER1_NS(TAU_TRANSFER1_NS),
      .DELAY_TRANSFER1_NS(DELAY_TRANSFER1_NS),
      .TAU_HOLD1_NS(TAU_HOLD1_NS),
      .DELAY_HOLD1_NS(DELAY_HOLD1_NS),
      .TAU_TRANSFER2_NS(TAU_TRANSFER2_NS),
      .DELAY_TRANSFER2_NS(DELAY_TRANSFER2_NS),
      .SLEW_V_PER_NS(SLEW_V_PER_NS),
      .CM_SHIFT_PER_V(CM_SHIFT_PER_V),
      .CM_TAU_NS(CM_TAU_NS)
  ) dut (
      .*
  );

  // stimulus and record, from plusargs
  string out_path;
  integer cycles, step_cycle, handle, cycle;
  real step_v, tone_v, tone1_hz, tone2_hz, release_ns;
  bit tones;

  initial begin
    vin = 0.0;
    cycle = 0;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out= file");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    tones = $value$plusargs("tone_v=%f", tone_v);
    if (tones) begin
      if (!$value$plusargs("tone1_hz=%f", tone1_hz) || !$value$plusargs("tone2_hz=%f", tone2_hz))
        $fatal(1, "+tone_v= needs +tone1_hz= and +tone2_hz=");
    end else begin
      if (!$value$plusargs("step_v=%f", step_v) || !$value$plusargs("step_cycle=%d", step_cycle))
        $fatal(1, "give +step_v= and +step_cycle=, or the tones");
    end
    handle = $fopen(out_path, "w");
    if (handle == 0) $fatal(1, "cannot write %s", out_path);
    $fdisplay(handle, "cycle time_ns vin vout v1 vout_cm");
  end

  // The input is updated every 0.1 ns, so that the model reads it fresh at
  // every phase edge.
  always @(negedge rst) begin
    release_ns = $realtime;
    if (tones) begin
      forever begin
        #0.1;
        vin = tone_v * ($sin(TWO_PI * tone1_hz * 1e-9 * ($realtime - release_ns))
                      + $sin(TWO_PI * tone2_hz * 1e-9 * ($realtime - release_ns)));
      end
    end
  end

  // Each cycle starts with phase 1. A step lands in the middle of phase 1, and
  // the sample is taken as phase 1 starts, while the output still holds the
  // value it settled to in the previous phase 1.
  always @(posedge phi1) begin
    if (!rst) begin
      $fdisplay(handle, "%0d %.6f %.12e %.12e %.12e %.12e", cycle, $realtime, vin, vout, v1, vout_cm);
      cycle = cycle + 1;
      if (!tones && cycle == step_cycle) begin
        #(TCLK_NS / 4.0);
        vin = step_v;
      end
      if (cycle > cycles) begin
        $fclose(handle);
        $finish;
      end
    end
  end

endmodule
