// Real-number model of the suitebiquad switched-capacitor bandpass biquad.
// Each integrator keeps the differential charge on its summing node, and on
// every phase its output settles towards the level that this charge and the
// OTA's DC transfer allow, slew-limited and then with one pole. A branch that
// opens takes its own charge away, and the output common mode follows the
// CMFB's square-law shift with its own time constant.

`timescale 1ns / 1fs

`include "swcap_ratios.svh"

module biquad_model #(
    parameter real K2 = `SWCAP_K2,
    parameter real K4 = `SWCAP_K4,
    parameter real K5 = `SWCAP_K5,
    parameter real K6 = `SWCAP_K6,
    // summing-node parasitic (OTA input and wiring) over C_I
    parameter real CP = 0.085,
    // OTA DC transfer, vout = -VSAT tanh(A0 vx / VSAT), differential
    parameter real A0 = 1800.0,
    parameter real VSAT_V = 0.8,
    // linear settling, error exp(-(t - delay) / tau), in each configuration
    parameter real TAU_TRANSFER1_NS = 1.7,
    parameter real DELAY_TRANSFER1_NS = 0.0,
    parameter real TAU_HOLD1_NS = 1.2,
    parameter real DELAY_HOLD1_NS = 0.0,
    parameter real TAU_TRANSFER2_NS = 1.4,
    parameter real DELAY_TRANSFER2_NS = 0.0,
    parameter real SLEW_V_PER_NS = 0.1,
    // output common mode against VCMO, CM_SHIFT times the square of the output
    parameter real CM_SHIFT_PER_V = -0.14,
    parameter real CM_TAU_NS = 0.3
) (
    input  logic phi1,
    input  logic phi2,
    input  logic phi1db,
    input  logic phi2db,
    input  logic rst,
    input  real  vin,
    output real  v1,
    output real  vout,
    output real  v1_cm,
    output real  vout_cm
);

  // summing-node charges over C_I, and the plate that K5 holds
  real q1, q2;
  real plate5;

  // settling in progress
  real start1, start2, from1, from2;
  real total1, total2;
  real cm_time1, cm_time2;

  // equilibrium output for summing-node sum s = vx * total - v
  function automatic real equilibrium(input real s, input real total, input real swing);
    real v, vx, slope, step;
    integer i;
    begin
      v = -s / (1.0 + total / A0);
      if (v > 0.999 * swing) v = 0.999 * swing;
      if (v < -0.999 * swing) v = -0.999 * swing;
      for (i = 0; i < 40; i = i + 1) begin
        vx = -(swing / A0) * $atanh(v / swing);
        slope = -total / (A0 * (1.0 - (v / swing) ** 2)) - 1.0;
        step = (total * vx - v - s) / slope;
        v = v - step;
        if (v > 0.999999 * swing) v = 0.999999 * swing;
        if (v < -0.999999 * swing) v = -0.999999 * swing;
      end
      equilibrium = v;
    end
  endfunction

  // output after `elapsed` ns on its way from `from` to `target`
  function automatic real settled(input real from, input real target, input real elapsed,
                                  input real tau, input real delay);
    real step, span, slewing, error;
    begin
      step = target - from;
      span = SLEW_V_PER_NS * tau;
      if (step > span || step < -span) begin
        slewing = ((step > 0 ? step : -step) - span) / SLEW_V_PER_NS;
        if (elapsed < slewing) settled = from + (step > 0 ? 1.0 : -1.0) * SLEW_V_PER_NS * elapsed;
        else begin
          error = $exp(-(elapsed - slewing - delay) / tau);
          if (error > 1.0) error = 1.0;
          settled = target - (step > 0 ? 1.0 : -1.0) * span * error;
        end
      end else begin
        error = $exp(-(elapsed - delay) / tau);
        if (error > 1.0) error = 1.0;
        settled = target - step * error;
      end
    end
  endfunction

  // swing left by the common mode's lag behind its static shift
  function automatic real swing(input real v, input real cm);
    real lag;
    begin
      lag = cm - CM_SHIFT_PER_V * v * v;
      if (lag < 0.0) lag = -lag;
      swing = VSAT_V - 2.0 * lag;
      if (swing < 0.05 * VSAT_V) swing = 0.05 * VSAT_V;
    end
  endfunction

  function automatic real common_mode(input real cm, input real v, input real elapsed);
    common_mode = CM_SHIFT_PER_V * v * v + (cm - CM_SHIFT_PER_V * v * v) * $exp(-elapsed / CM_TAU_NS);
  endfunction

  // reset shorts the outputs and ties the summing nodes to VCMI
  task automatic clear;
    begin
      q1 = 0.0;
      q2 = 0.0;
      plate5 = 0.0;
      v1 = 0.0;
      vout = 0.0;
      v1_cm = 0.0;
      vout_cm = 0.0;
      total1 = 1.0 + K2 + K6 + CP;
      total2 = 1.0 + CP;
      start1 = $realtime;
      start2 = $realtime;
      from1 = 0.0;
      from2 = 0.0;
      cm_time1 = $realtime;
      cm_time2 = $realtime;
    end
  endtask

  initial clear();

  always @(posedge rst) clear();

  // the input branch keeps the charge it had when reset released
  always @(negedge rst) begin
    q1 = -K2 * vin;
    start1 = $realtime;
  end

  // phase 1: the top plate of K5 meets core 2's summing node with its sample
  always @(posedge phi1) begin
    if (!rst) begin
      q2 = q2 - K5 * plate5;
      total2 = 1.0 + K5 + CP;
    end
  end

  // phase 1, delayed: K5's plate goes to VCMO1 and core 2 starts its transfer
  always @(negedge phi1db) begin
    if (!rst) begin
      plate5 = 0.0;
      start2 = $realtime;
      from2 = vout;
    end
  end

  // end of phase 1: core 2 has transferred, core 1 has followed through K6
  always @(negedge phi1) begin
    real now, s, vx, final2, target;
    if (!rst) begin
      now = $realtime;

      s = q2;
      target = equilibrium(s, total2, swing(from2, vout_cm));
      final2 = settled(from2, target, now - start2, TAU_TRANSFER2_NS, DELAY_TRANSFER2_NS);
      vx = (s + final2) / total2;
      q2 = q2 - K5 * vx;
      total2 = 1.0 + CP;

      // core 1 holds with K2 and K6 on its summing node
      s = q1 + K2 * vin - K6 * final2;
      target = equilibrium(s, total1, swing(from1, v1_cm));
      v1 = settled(from1, target, now - start1, TAU_HOLD1_NS, DELAY_HOLD1_NS);
      v1_cm = common_mode(v1_cm, v1, now - cm_time1);
      cm_time1 = now;

      // core 2 finishes settling on its own charge while it holds
      vout = equilibrium(q2, total2, swing(final2, vout_cm));
      vout_cm = common_mode(vout_cm, vout, now - cm_time2);
      cm_time2 = now;
    end
  end

  // phase 2: K4's top plate joins core 1 with no charge, K5 starts to sample V1
  always @(posedge phi2) begin
    if (!rst) total1 = 1.0 + K2 + K6 + K4 + CP;
  end

  // phase 2, delayed: K4's plate goes to the output and core 1 starts its transfer
  always @(negedge phi2db) begin
    if (!rst) begin
      start1 = $realtime;
      from1 = v1;
    end
  end

  // end of phase 2: K5 holds V1, K4 leaves with its charge
  always @(negedge phi2) begin
    real now, s, vx, target;
    if (!rst) begin
      now = $realtime;
      s = q1 + K2 * vin - K6 * vout - K4 * vout;
      target = equilibrium(s, total1, swing(from1, v1_cm));
      v1 = settled(from1, target, now - start1, TAU_TRANSFER1_NS, DELAY_TRANSFER1_NS);
      vx = (s + v1) / total1;
      q1 = q1 - K4 * (vx + vout);
      total1 = 1.0 + K2 + K6 + CP;
      plate5 = -v1;
      v1_cm = common_mode(v1_cm, v1, now - cm_time1);
      cm_time1 = now;
      start1 = now;
      from1 = v1;
    end
  end

endmodule

// Two-phase clock with the timing of clkgen, for runs of the model alone.
module biquad_model_clock #(
    parameter real TCLK_NS = 31.25,
    // PHI2 rises this long after PHI1 falls, and the other way round
    parameter real GAP_NS = 0.95,
    // plate switches conduct this long after their early phase rises
    parameter real ON_DELAY_NS = 1.0,
    parameter integer RESET_CYCLES = 4
) (
    output logic phi1,
    output logic phi2,
    output logic phi1db,
    output logic phi2db,
    output logic rst
);

  localparam real HALF_NS = TCLK_NS / 2.0;

  // Each edge is placed at its own time within the cycle, so that rounding to
  // the time precision never builds up into a drift of the clock period.
  task automatic edge_at(input real when);
    #(when - $realtime);
  endtask

  // Reset holds phase 1, as clkgen does. The plate switches open halfway
  // through each gap, after their own summing-node switch.
  real cycle_start;

  initial begin
    phi1 = 1'b1;
    phi2 = 1'b0;
    phi1db = 1'b0;
    phi2db = 1'b1;
    rst = 1'b1;
    #(RESET_CYCLES * TCLK_NS) rst = 1'b0;
    cycle_start = $realtime;
    forever begin
      edge_at(cycle_start + HALF_NS - GAP_NS);
      phi1 = 1'b0;
      edge_at(cycle_start + HALF_NS - GAP_NS / 2.0);
      phi1db = 1'b1;
      edge_at(cycle_start + HALF_NS);
      phi2 = 1'b1;
      edge_at(cycle_start + HALF_NS + ON_DELAY_NS);
      phi2db = 1'b0;
      edge_at(cycle_start + TCLK_NS - GAP_NS);
      phi2 = 1'b0;
      edge_at(cycle_start + TCLK_NS - GAP_NS / 2.0);
      phi2db = 1'b1;
      edge_at(cycle_start + TCLK_NS);
      phi1 = 1'b1;
      edge_at(cycle_start + TCLK_NS + ON_DELAY_NS);
      phi1db = 1'b0;
      cycle_start = cycle_start + TCLK_NS;
    end
  end

endmodule
