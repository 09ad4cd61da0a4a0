// Real-number model of the Luaxo oscillator: frequency against load code, supply and crystal.
`timescale 1ns / 1ps

module luaxo_model #(
  // CRYSTAL
  parameter real FS_HZ = 40.0e6,          // series resonance
  parameter real CM_F = 5.0e-15,          // motional capacitance
  parameter real C0_F = 2.0e-12,          // shunt capacitance
  parameter real TAU_S = 211.0e-6,        // 2Q / w, amplitude and frequency settling

  // PACKAGE
  parameter real CPIN_F = 1.0e-12,        // each pin to vss
  parameter real CACROSS_F = 0.2e-12,     // pin to pin

  // CORE, FROM .AC OF THE DRAWN CORE
  // Defaults are the extracted core at tt from array_dnl in the CI run on commit c7f1566.
  // The model bench replaces them with the same corner's .ac.
  parameter real CXI0_F = 12.40e-12,      // xi at code 0
  parameter real LSBXI_F = 0.11746e-12,   // (C(63) - C(0)) / 63 at xi
  parameter real CXO0_F = 12.27e-12,      // xo at code 0
  parameter real LSBXO_F = 0.11810e-12,   // (C(63) - C(0)) / 63 at xo
  parameter real CXIXO_F = 0.0,           // core's own xi to xo capacitance

  // SUPPLY AND AMPLITUDE
  parameter real VREG0_V = 1.2,           // vreg where the capacitances were taken
  parameter real PUSH_PPM_PER_V = 0.0,    // static pushing, .ac at two vreg values
  parameter real AMPLITUDE_PPM = 0.0      // settled amplitude against the .ac load
) (
  input  logic       en,                  // 0 stops the crystal (open or disabled)
  input  logic [5:0] code,
  input  real        offset_ppm,          // crystal's own error of FS_HZ
  input  real        vreg_v,
  output logic       clk_xo
);

  // LOAD
  // Bit k weighs exactly 2^k mean steps, so the load is linear in the code.
  function automatic real pin_xi_f(input logic [5:0] c);
    return CXI0_F + LSBXI_F * real'(c) + CPIN_F;
  endfunction

  function automatic real pin_xo_f(input logic [5:0] c);
    return CXO0_F + LSBXO_F * real'(c) + CPIN_F;
  endfunction

  function automatic real load_f(input logic [5:0] c);
    real xi_f, xo_f;
    xi_f = pin_xi_f(c);
    xo_f = pin_xo_f(c);
    return xi_f * xo_f / (xi_f + xo_f) + CXIXO_F + CACROSS_F;
  endfunction

  // FREQUENCY
  function automatic real target_hz(input logic [5:0] c, input real offset, input real vreg);
    real pulling;
    pulling = CM_F / (2.0 * (C0_F + load_f(c)));
    return FS_HZ * (1.0 + 1.0e-6 * offset) * (1.0 + pulling)
           * (1.0 + 1.0e-6 * (AMPLITUDE_PPM + PUSH_PPM_PER_V * (vreg - VREG0_V)));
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
      #(edge_s * 1.0e9 - $realtime);
      if (en) clk_xo = ~clk_xo;
    end
  end

endmodule
