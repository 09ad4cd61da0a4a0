// Real-number model of the Luaxo oscillator: frequency and amplitude against load code and supply.
`timescale 1ns / 1ps

module luaxo_model #(
  // CRYSTAL
  parameter real FS_HZ = 40.0e6,          // series resonance
  parameter real CM_F = 5.0e-15,          // motional capacitance
  parameter real C0_F = 2.0e-12,          // shunt capacitance
  parameter real RM_OHM = 30.0,           // motional resistance
  parameter real TAU_S = 211.0e-6,        // 2 Lm / Rm, amplitude and frequency settling

  // PACKAGE
  parameter real CPIN_F = 1.0e-12,        // each pin to vss
  parameter real CACROSS_F = 0.2e-12,     // pin to pin

  // CORE, FROM .AC OF THE DRAWN CORE
  // Defaults are the model bench at tt on commit 6e4fd8b, core extracted. The bench sets
  // them from the same corner's .ac before it runs the trim.
  parameter real CXI0_F = 10.0876e-12,    // xi to vss at code 0, pin stray excluded
  parameter real LSBXI_F = 0.136582e-12,  // (C(63) - C(0)) / 63 at xi
  parameter real CXO0_F = 10.0819e-12,    // xo to vss at code 0, pin stray excluded
  parameter real LSBXO_F = 0.137246e-12,  // (C(63) - C(0)) / 63 at xo
  parameter real CXIXO_F = 0.852858e-12,  // core's own xi to xo capacitance at code 0
  parameter real LSBXIXO_F = -8.25978e-15,  // (C(63) - C(0)) / 63 from xi to xo

  // SUPPLY
  parameter real VREG0_V = 1.2,           // vreg where the capacitances were taken
  parameter real PUSH_PPM_PER_V = 0.3064, // static pushing, .ac at two vreg values

  // AMPLITUDE
  // Fitted by benches/model_fit.py from the runs of make model-fit at tt and code 42,
  // core extracted with the 9.25 um unit (commit a75a335): xo_run kicked with 12, 15.7
  // and 18 pC, and
  // xo_run_vref at references of 1.2 and 1.1 V, against this model's .ac load of
  // 40.009014 MHz.
  parameter real XO_FUNDAMENTAL = 1.19,   // fundamental at xo over vreg / 2, at 15.7 pC
  parameter real AMPLITUDE_PPM = -17.7,   // settled amplitude against the .ac load
  // Amplitude and rail move together, so the amplitude adds little pushing. The 0.19 ppm
  // between the two references is near the integrator's own 0.27 ppm (reltol 1e-5 against
  // 1e-4 at 15.7 pC), so this is an estimate.
  parameter real AMPLITUDE_PUSH_PPM_PER_V = 1.9
) (
  input  logic       en,                  // 0 stops the crystal (open or disabled)
  input  logic [5:0] code,
  input  real        offset_ppm,          // crystal's own error of FS_HZ
  input  real        vreg_v,
  output logic       clk_xo
);

  localparam real TWO_PI = 6.283185307179586;

  // LOAD
  // Bit k weighs exactly 2^k mean steps, so the load is linear in the code.
  function automatic real pin_xi_f(input logic [5:0] c);
    return CXI0_F + LSBXI_F * real'(c) + CPIN_F;
  endfunction

  function automatic real pin_xo_f(input logic [5:0] c);
    return CXO0_F + LSBXO_F * real'(c) + CPIN_F;
  endfunction

  // The off plates of the two arrays face each other across alternate rows, so the
  // core's own xi to xo capacitance falls as bits are switched on.
  function automatic real core_across_f(input logic [5:0] c);
    return CXIXO_F + LSBXIXO_F * real'(c);
  endfunction

  // series pair of the pins, and what lies across them besides the crystal's own C0
  function automatic real load_f(input logic [5:0] c);
    real xi_f, xo_f;
    xi_f = pin_xi_f(c);
    xo_f = pin_xo_f(c);
    return xi_f * xo_f / (xi_f + xo_f) + CACROSS_F + core_across_f(c);
  endfunction

  // AMPLITUDE
  // xo clips at vss and vreg, so its fundamental follows vreg. The motional current
  // charges xo's load and the capacitance across the pins, which sees both pins'
  // swings, xi's being xo's scaled by the ratio of the pin loads.
  function automatic real xo_amplitude_v(input real vreg);
    return XO_FUNDAMENTAL * 0.5 * vreg;
  endfunction

  function automatic real motional_current_a(input logic [5:0] c, input real vreg);
    real xi_f, xo_f, across_f;
    xi_f = pin_xi_f(c);
    xo_f = pin_xo_f(c);
    across_f = C0_F + CACROSS_F + core_across_f(c);
    return TWO_PI * FS_HZ * xo_amplitude_v(vreg) * (xo_f + across_f * (1.0 + xo_f / xi_f));
  endfunction

  function automatic real drive_level_w(input logic [5:0] c, input real vreg);
    real current;
    current = motional_current_a(c, vreg);
    return 0.5 * RM_OHM * current * current;
  endfunction

  // FREQUENCY
  // crystal equation at the .ac load, then the settled amplitude and the supply
  function automatic real load_hz(input logic [5:0] c, input real offset);
    return FS_HZ * (1.0 + 1.0e-6 * offset) * $sqrt(1.0 + CM_F / (C0_F + load_f(c)));
  endfunction

  function automatic real target_hz(input logic [5:0] c, input real offset, input real vreg);
    real shift_ppm;
    shift_ppm = AMPLITUDE_PPM + (PUSH_PPM_PER_V + AMPLITUDE_PUSH_PPM_PER_V) * (vreg - VREG0_V);
    return load_hz(c, offset) * (1.0 + 1.0e-6 * shift_ppm);
  endfunction

  real freq_hz;                           // running frequency, settles towards the target
  real edge_s;                            // exact time of the last edge

  // EDGES
  // Each edge sits at the exact accumulated time, rounded only once to the time step,
  // so step rounding adds no drift.
  initial begin
    clk_xo = 1'b0;
    freq_hz = target_hz(code, offset_ppm, vreg_v);
    edge_s = 0.0;
    forever begin
      if (!en) begin
        clk_xo = 1'b0;
        wait (en);
        freq_hz = target_hz(code, offset_ppm, vreg_v);
        edge_s = $realtime * 1.0e-9;
      end
      freq_hz = freq_hz + (target_hz(code, offset_ppm, vreg_v) - freq_hz)
                * (1.0 - $exp(-0.5 / (freq_hz * TAU_S)));
      edge_s = edge_s + 0.5 / freq_hz;
      // The wait is always near a half period, never zero.
      /* verilator lint_off ZERODLY */
      #(edge_s * 1.0e9 - $realtime);
      /* verilator lint_on ZERODLY */
      if (en) clk_xo = ~clk_xo;
    end
  end

endmodule
