`timescale 1ns/1ps

module noaquad_model #(
  parameter real G = -1.0,            // lowpass DC gain
  parameter real V_OUT0 = 0.0,        // output at zero input (V)
  parameter real TAU = 15.9e-6,       // lowpass time constant (s)
  parameter real GAIN0 = -1.0, GAIN1 = -2.0, GAIN2 = -4.0, GAIN3 = -8.0,      // IF gain, codes 00..11
  parameter real THETA0 = 0.0, THETA1 = 0.0, THETA2 = 0.0, THETA3 = 0.0,     // IF phase at 1 MHz (deg)
  parameter real V_INJ = 20e-3,       // test-mode step (V, differential)
  parameter real K_INJ = 1.0,         // square-wave injection reading against an ideal amplifier
  parameter real K_INJ_Q = 0.0,       // the same read with the LO a quarter period ahead of the injection
  parameter real HOLD = 2e-6,         // an LO with no edge for this long counts as held (s)
  parameter real STEP = 250e-9        // update interval of the lowpass (s)
) (
  input real amp,                     // peak differential IF amplitude behind the source (V)
  input real phase,                   // IF phase against lo_i (deg); lo_q leads lo_i by 90 deg
  input logic lo_i, lo_q, iq, g1, g0, tshort, tinj, tq,
  output real vout                    // outp - outn (V)
);

  localparam real PI = 3.14159265358979323846;

  real last_edge_i = -1.0;
  real last_edge_q = -1.0;
  real state = V_OUT0;
  real v_mix;
  real target;

  // LO edges, in seconds
  always @(lo_i)
    if (lo_i === 1'b0 || lo_i === 1'b1)
      last_edge_i = $realtime * 1e-9;

  always @(lo_q)
    if (lo_q === 1'b0 || lo_q === 1'b1)
      last_edge_q = $realtime * 1e-9;

  function automatic bit live(real last_edge);
    return last_edge >= 0.0 && $realtime * 1e-9 - last_edge < HOLD;
  endfunction

  // LO level as +1 or -1; the straight mixer pair closes while it is high
  function automatic real level(logic lo);
    return (lo === 1'b1) ? 1.0 : -1.0;
  endfunction

  function automatic real gain(logic [1:0] code);
    case (code)
      2'b00: return GAIN0;
      2'b01: return GAIN1;
      2'b10: return GAIN2;
      default: return GAIN3;
    endcase
  endfunction

  function automatic real theta(logic [1:0] code);
    case (code)
      2'b00: return THETA0;
      2'b01: return THETA1;
      2'b10: return THETA2;
      default: return THETA3;
    endcase
  endfunction

  // mixer output averaged over whole LO cycles
  function automatic real mix_average();
    real g, angle;
    bit live_sel, live_inj;
    logic lo_sel, lo_inj;

    g = gain({g1, g0});
    angle = (phase - theta({g1, g0})) * PI / 180.0;
    lo_sel = iq ? lo_q : lo_i;
    lo_inj = tq ? lo_q : lo_i;
    live_sel = iq ? live(last_edge_q) : live(last_edge_i);
    live_inj = tq ? live(last_edge_q) : live(last_edge_i);

    // signal: a held LO leaves the sine at 1 MHz, which averages to zero
    if (!tshort && !tinj) begin
      if (!live_sel)
        return 0.0;
      return iq ? 2.0 / PI * g * amp * $sin(angle) : 2.0 / PI * g * amp * $cos(angle);
    end

    // offset read
    if (!tinj)
      return 0.0;

    // DC step: a live LO chops it to 1 MHz
    if (tshort)
      return live_sel ? 0.0 : level(lo_sel) * g * V_INJ;

    // square-wave injection on the LO chosen by tq
    if (live_sel && live_inj) begin
      if (tq == iq)
        return g * V_INJ * K_INJ;
      return iq ? g * V_INJ * K_INJ_Q : -g * V_INJ * K_INJ_Q;
    end
    if (!live_sel && !live_inj)
      return level(lo_sel) * level(lo_inj) * g * V_INJ;
    return 0.0;
  endfunction

  // first-order lowpass, exact for an input that is constant over a step;
  // an undefined control pin or LO holds the state and makes the output NaN.
  // Icarus 13 can report a concatenation of known pins as unknown in
  // $isunknown, so the test is a reduction instead.
  initial vout = V_OUT0;

  always begin
    #(STEP * 1e9);
    if ((^{iq, g1, g0, tshort, tinj, tq, iq ? lo_q : lo_i}) === 1'bx) begin
      vout = 0.0 / 0.0;
    end else begin
      v_mix = mix_average();
      target = G * v_mix + V_OUT0;
      state = target + (state - target) * $exp(-STEP / TAU);
      vout = state;
    end
  end

endmodule
