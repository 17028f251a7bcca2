// real-number model of chopamp, small signal about its operating point
// voltages are relative to ref (the bridge's common mode), currents in A, time in s

module chopamp_model (
  input  real vsig,   // bridge signal node
  output real vout,   // out - ref
  output logic ph1,
  output logic ph2
);
  timeunit 1ns;
  timeprecision 1ps;

  // clock
  real fchop, duty, tgap;

  // source and feedback network
  real rs, cp, rf, rg, cn;

  // first stage
  real gm1, a1, p1_hz, vos_chop, vos_fixed;

  // miller integrator and second stage
  real c1, cc, rz, gm6, a2, cl;

  // charge packet at each input and at o1 when a phase's switches close
  real q_inp_ph1, q_inp_ph2, q_fb_ph1, q_fb_ph2, q_o1_ph1, q_o1_ph2;

  // fb's share of the packet as the other phase opens, and its coupling to out through the sink cascode
  real q_fb_open_ph1, q_fb_open_ph2, c8, gm8;

  // capacitance at fb while both phases are open, which leaves out the pair's gate
  real cn_gap;

  // ripple-reduction loop: enable, sampler attenuation, gm3, integrator, correction pair, release
  real loop, k_s, gm3, cint, gm4, t_release;

  // share of gm3 that reaches cp at once, and the pole of its mirror for the rest
  real gm3_share, p3_hz;

  // gm3's offset current into cp, the part its demodulator reverses and the part it does not
  real i3_chop, i3_fixed;

  // charge into cp when a phase is asserted, carried by the demodulator from the mirror's side
  real q_cp_ph1, q_cp_ph2;

  // integration step
  real dt;
  longint step, period_steps, gap_steps, ph1_end_steps, phase_step;

  // state
  real vp, vn;          // inp and fb nodes
  real vg;              // pair gates, g2 - g1
  real ip;              // pair output current after the first-stage pole
  real v1;              // o1
  real vcc;             // across cc
  real vk, vk_last;     // fb's excursion from its packets, for the coupling to out
  real io1, ic;
  real chop;            // +1 in ph1, -1 in ph2, 0 in the gaps
  real vcp;             // cp - cn
  real vga;             // ga - cn
  real vmirror;         // demodulated ga behind the mirror's pole
  real out_held_ph1;    // out when x2 was released, at the end of ph1
  real out_held_ph2;    // out when x1 was released, at the end of ph2
  logic reset;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "chopamp_model: +%s= is not given", name);
    return value;
  endfunction

  initial begin
    fchop     = required("fchop");
    duty      = required("duty");
    tgap      = required("tgap");
    rs        = required("rs");
    cp        = required("cp");
    rf        = required("rf");
    rg        = required("rg");
    cn        = required("cn");
    gm1       = required("gm1");
    a1        = required("a1");
    p1_hz     = required("p1_hz");
    vos_chop  = required("vos_chop");
    vos_fixed = required("vos_fixed");
    c1        = required("c1");
    cc        = required("cc");
    rz        = required("rz");
    gm6       = required("gm6");
    a2        = required("a2");
    cl        = required("cl");
    q_inp_ph1 = required("q_inp_ph1");
    q_inp_ph2 = required("q_inp_ph2");
    q_fb_ph1  = required("q_fb_ph1");
    q_fb_ph2  = required("q_fb_ph2");
    q_o1_ph1  = required("q_o1_ph1");
    q_o1_ph2  = required("q_o1_ph2");
    q_fb_open_ph1 = required("q_fb_open_ph1");
    q_fb_open_ph2 = required("q_fb_open_ph2");
    c8        = required("c8");
    gm8       = required("gm8");
    cn_gap    = required("cn_gap");
    loop      = required("loop");
    k_s       = required("k_s");
    gm3       = required("gm3");
    cint      = required("cint");
    gm3_share = required("gm3_share");
    p3_hz     = required("p3_hz");
    gm4       = required("gm4");
    t_release = required("t_release");
    i3_chop   = required("i3_chop");
    i3_fixed  = required("i3_fixed");
    q_cp_ph1  = required("q_cp_ph1");
    q_cp_ph2  = required("q_cp_ph2");
    dt        = required("dt");

    if (fchop <= 0 || dt <= 0 || dt > 0.01 / fchop)
      $fatal(1, "chopamp_model: the step must be positive and under a hundredth of the chop period");
    if (tgap < 0 || duty * (1.0 / fchop) <= tgap || (1.0 - duty) * (1.0 / fchop) <= tgap)
      $fatal(1, "chopamp_model: the gap does not fit in both phases");
    if (loop != 0 && loop != 1)
      $fatal(1, "chopamp_model: +loop= must be 0 or 1");
    if (cn_gap <= 0)
      $fatal(1, "chopamp_model: the capacitance at fb in the gap must be positive");
    if (cint <= 0)
      $fatal(1, "chopamp_model: the integrator capacitance must be positive");
    if (gm3_share < 0 || gm3_share > 1 || p3_hz <= 0)
      $fatal(1, "chopamp_model: gm3_share must lie from 0 to 1 and p3_hz must be positive");

    // the clock counts whole steps, so every period has phases of the same length
    period_steps = longint'($rtoi(1.0 / (fchop * dt) + 0.5));
    gap_steps = longint'($rtoi(tgap / dt + 0.5));
    ph1_end_steps = longint'($rtoi(duty / (fchop * dt) + 0.5));
    if (period_steps * dt * fchop > 1.0 + 1e-9 || period_steps * dt * fchop < 1.0 - 1e-9)
      $fatal(1, "chopamp_model: the chop period must be a whole number of steps");
    step = 0;

    vp = 0; vn = 0; vg = 0; ip = 0; v1 = 0; vcc = 0; vout = 0;
    vk = 0; vk_last = 0;
    vcp = 0; vga = 0; vmirror = 0; out_held_ph1 = 0; out_held_ph2 = 0; reset = 1;
    ph1 = 0; ph2 = 0; chop = 0;
  end

  // settling of a node behind a resistance, exact over one step
  function automatic real settle(input real v, input real target, input real tau);
    return target + (v - target) * $exp(-dt / tau);
  endfunction

  // mean of the same node over that step, so a packet faster than the step keeps its area
  function automatic real settle_mean(input real v, input real target, input real tau);
    return target + (v - target) * tau / dt * (1.0 - $exp(-dt / tau));
  endfunction

  real vp_mean, vn_mean, rn;
  logic ph1_last, ph2_last;

  always begin
    #(dt * 1e9);
    step += 1;

    // non-overlapping phases
    phase_step = step % period_steps;
    ph1_last = ph1;
    ph2_last = ph2;
    ph1 = (phase_step >= gap_steps) && (phase_step < ph1_end_steps);
    ph2 = (phase_step >= ph1_end_steps + gap_steps);
    chop = ph1 ? 1.0 : (ph2 ? -1.0 : 0.0);

    // fb's excursion opens with the gap and closes with the phase
    vk_last = vk;
    if (!ph2 && ph2_last) vk += q_fb_open_ph1 / cn_gap;
    if (!ph1 && ph1_last) vk += q_fb_open_ph2 / cn_gap;
    if (ph1 && !ph1_last) vk += (q_fb_ph1 - q_fb_open_ph1) / cn;
    if (ph2 && !ph2_last) vk += (q_fb_ph2 - q_fb_open_ph2) / cn;

    // charge from the input switches and the demodulator as they close
    if (ph1 && !ph1_last) begin
      vp += q_inp_ph1 / cp;
      vn += q_fb_ph1 / cn;
      v1 += q_o1_ph1 / c1;
    end
    if (ph2 && !ph2_last) begin
      vp += q_inp_ph2 / cp;
      vn += q_fb_ph2 / cn;
      v1 += q_o1_ph2 / c1;
    end

    // sampler: each sample is released at the end of its clamping phase
    if (!ph2 && ph2_last) out_held_ph2 = vout;
    if (!ph1 && ph1_last) out_held_ph1 = vout;
    if (ph1) vga = k_s * (vout - out_held_ph2);
    else if (ph2) vga = k_s * (vout - out_held_ph1);

    // gm3 demodulated onto cint, held at cn until the loop is enabled and released
    reset = (loop == 0) || ($realtime * 1e-9 < tgap + t_release);
    // the mirror's gate floats in the gaps, so its lagged part holds there
    if (reset) begin
      vcp = 0;
      vga = 0;
      vmirror = 0;
    end else begin
      if (chop != 0)
        vmirror = settle(vmirror, chop * vga, 1.0 / (2.0 * 3.141592653589793 * p3_hz));
      vcp += dt / cint * (chop * (gm3_share * gm3 * vga + i3_chop)
                          + chop * chop * (1.0 - gm3_share) * gm3 * vmirror + i3_fixed);
      if (ph1 && !ph1_last) vcp += q_cp_ph1 / cint;
      if (ph2 && !ph2_last) vcp += q_cp_ph2 / cint;
    end

    // inp behind the bridge, fb behind rf and rg
    rn = rf * rg / (rf + rg);
    vp_mean = settle_mean(vp, vsig, rs * cp);
    vn_mean = settle_mean(vn, vout * rg / (rf + rg), rn * cn);
    vp = settle(vp, vsig, rs * cp);
    vn = settle(vn, vout * rg / (rf + rg), rn * cn);
    vk = settle(vk, 0.0, rn * (chop == 0 ? cn_gap : cn));

    // input chopper, gates held in the gaps
    if (chop != 0)
      vg = chop * (vp_mean - vn_mean);

    // pair with its offset and the correction pair, first-stage pole
    ip += dt * 2.0 * 3.141592653589793 * p1_hz * (gm1 * (vg + vos_chop) - gm4 * vcp - ip);

    // demodulator, open in the gaps, then the part of the offset that chopping does not reach
    io1 = -(chop * ip + gm1 * vos_fixed);

    // o1, cc in series with rz, out with its load and the feedback network
    ic = (v1 - vcc - vout) / rz;
    v1 += dt / c1 * (io1 - gm1 / a1 * v1 - ic);
    vcc += dt / cc * ic;
    vout += dt / cl * (-gm6 * v1 - gm6 / a2 * vout + ic - (vout - vn) / rf + c8 * (vk - vk_last) / dt - gm8 * vk);
  end

endmodule
