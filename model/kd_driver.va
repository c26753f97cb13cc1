// Kudzu-drive driver model

`include "disciplines.vams"
`include "constants.vams"

// ln(1 + exp(x)) without overflow
`define softplus(x) ((x) > 40 ? (x) : ln(1 + exp(x)))

// a value at the input level, through its ratios at vcm_low and vcm_high, on level in -1 to 1
`define at_level(low, high) (1 + 0.5 * ((high) - (low)) * level + (0.5 * ((high) + (low)) - 1) * level * level)

// charge of a capacitance that follows its own node's level the same way, over half the fitted range
`define charge(v, low, high) (((v) - mid) / half + 0.25 * ((high) - (low)) * pow(((v) - mid) / half, 2) \
  + (0.5 * ((high) + (low)) - 1) / 3 * pow(((v) - mid) / half, 3))

// Bring O1 out as a port where O1_PORT is defined, so that a bench can hold it and read stage 1 alone
`ifdef O1_PORT
module kd_driver_o1(inp, inn, out, vdd, vss, pd, o1);
  inout inp, inn, out, vdd, vss, pd, o1;
  electrical inp, inn, out, vdd, vss, pd, o1;
`else
module kd_driver(inp, inn, out, vdd, vss, pd);
  inout inp, inn, out, vdd, vss, pd;
  electrical inp, inn, out, vdd, vss, pd, o1;
`endif
  electrical p, q, zc, zb, b, rate_p, rate_n, rate_d, cm;

  // stage 1, folded cascode
  parameter real gm1 = 1.5e-3 from (0:inf);        // transconductance (S)
  parameter real i1_up = 100e-6 from (0:inf);      // largest current into O1, falling output (A)
  parameter real i1_dn = 100e-6 from (0:inf);      // largest current out of O1, rising output (A)
  parameter real fp1 = 300e6 from (0:inf);         // pole pair of the folding, mirror and booster nodes (Hz)
  parameter real q1 = 0.7 from (0:inf);            // its quality factor
  parameter real sr1_up = 20e6 from (0:inf);       // slew of the output current towards i1_up (A/s)
  parameter real sr1_dn = 20e6 from (0:inf);       // slew of the output current towards i1_dn (A/s)
  parameter real sr1_return_up = 20e6 from (0:inf); // slew back to zero from the i1_up side (A/s)
  parameter real sr1_return_dn = 20e6 from (0:inf); // slew back to zero from the i1_dn side (A/s)
  parameter real r1 = 10e6 from (0:inf);           // output resistance at O1 (Ohm)
  parameter real c1 = 0.2e-12 from (0:inf);        // O1 to VSS, stage 2's gate included (F)
  parameter real vo1 = 0.35 from (-inf:inf);       // O1 where R1 carries no current, stage 2's O1 at OUT = 0.25 V (V)

  // stage 2, common source against a current-source load
  parameter real is2 = 1e-3 from (0:inf);          // specific current of the output device (A)
  parameter real vt2 = 0.3 from (-inf:inf);        // its threshold (V)
  parameter real n2 = 1.3 from (0:inf);            // its slope factor
  parameter real lambda2 = 0.5 from [0:inf);       // its channel-length modulation (1/V)
  parameter real sigma2 = 0 from [0:1);            // its drain-induced threshold lowering
  parameter real ut2 = 25.85e-3 from (0:inf);      // thermal voltage of the fit, kT/q at the corner (V)
  parameter real ip2 = 350e-6 from [0:inf);        // load current at OUT = VSS (A)
  parameter real gp2 = 10e-6 from [0:inf);         // load output conductance (S)
  parameter real cc = 1.79e-12 from (0:inf);       // Miller capacitor (F)
  parameter real rz = 1.6e3 from (0:inf);          // nulling resistor (Ohm)
  parameter real cgd2 = 30e-15 from [0:inf);       // O1 to OUT (F)
  parameter real cout = 100e-15 from [0:inf);      // OUT to VSS (F)
  parameter real cb2 = 0 from [0:inf);             // OUT into the load's gate, as a series RC to VSS (F)
  parameter real rb2 = 1e3 from (0:inf);           // resistance of that branch (Ohm)

  // inputs
  parameter real vos = 0;                          // input offset, added at INP (V)
  parameter real cin = 20e-15 from [0:inf);        // input capacitance at INP and INN (F)
  parameter real cdiff = 0 from [0:inf);           // capacitance between INP and INN (F)
  parameter real tin = 0 from [0:inf);             // lead of the input currents on their voltage (s)

  // input level, where the tail runs out of headroom
  parameter real vcm_low = 0.10;                   // lower input level of the fit (V)
  parameter real vcm_high = 0.40 from (vcm_low:inf); // upper input level of the fit (V)
  parameter real gm1_low = 1 from (0:inf);         // gm1 at vcm_low over gm1
  parameter real gm1_high = 1 from (0:inf);        // gm1 at vcm_high over gm1
  parameter real cin_low = 1 from (0:inf);         // cin at vcm_low over cin
  parameter real cin_high = 1 from (0:inf);        // cin at vcm_high over cin
  parameter real cdiff_low = 1 from (0:inf);       // cdiff at vcm_low over cdiff
  parameter real cdiff_high = 1 from (0:inf);      // cdiff at vcm_high over cdiff
  parameter real t_cm = 1e-9 from (0:inf);         // time constant of the tail node (s)

  // power-down
  // t_wake stands for the bias settling after PD falls (kd_bias and kd_startup), which the
  // model bench does not fit. Keep the default unless a run of the bias is at hand.
  parameter real t_wake = 30e-9 from (0:inf);      // time constant of the bias on release (s)
  parameter real t_park = 1e-9 from (0:inf);       // time for the park switches to pull O1 and OUT down (s)

  // current on node p is carried as a voltage, 1 V per mA
  localparam real rn = 1e3;
  // A thousandth of the rate passes the slew limit, so that the operating point keeps
  // a slope on node p while stage 1 is steered.
  localparam real leak = 1e-3;
  // The limit changes from the outward to the return slew over 5 uA of output current, because
  // a hard switch at zero current stalls the time step.
  localparam real side_width = 5e-3;
  // width of the PD threshold
  localparam real pd_width = 20e-3;
  // The level that sets gm1 and cdiff is held within 1.25 times the fitted half range, so that
  // their quadratic does not extrapolate far on a kick or while parked. The input charges take
  // their own node's voltage instead, so their polynomial does extrapolate outside that range.
  localparam real level_edge = 1.25;
  localparam real level_width = 0.05;

  real mid, half, level, g1, vd, i1, vp, wn, limit_up, limit_dn, return_up, return_dn, side, rising, falling;
  real en, bias, vg, vo, forward, reverse, i_n, i_p;

  analog begin
    wn = 2 * `M_PI * fp1;
    limit_up = (1 - leak) * sr1_up * rn / wn;
    limit_dn = (1 - leak) * sr1_dn * rn / wn;
    return_up = (1 - leak) * sr1_return_up * rn / wn;
    return_dn = (1 - leak) * sr1_return_dn * rn / wn;

    // bias state: 1 when released, 0 when parked
    // Release over a few tens of mV around half the supply, because a hard threshold
    // stalls the operating point while the kit buffer that drives PD is still unsolved.
    en = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / pd_width));
    I(b) <+ V(b) - en;
    I(b) <+ t_wake * ddt(V(b));
    bias = min(max(V(b), 0), 1);

    // input level at the tail node
    // Take the level from a node of its own that follows the inputs' mean with t_cm, so that
    // an edge on the column line does not move gm1 and the input capacitances at once.
    I(cm) <+ V(cm) - 0.5 * (V(inp, vss) + V(inn, vss));
    I(cm) <+ t_cm * ddt(V(cm));
    mid = 0.5 * (vcm_low + vcm_high);
    half = 0.5 * (vcm_high - vcm_low);
    level = (2 * V(cm) - vcm_low - vcm_high) / (vcm_high - vcm_low);
    level = level - level_width * `softplus((level - level_edge) / level_width)
                  + level_width * `softplus((-level - level_edge) / level_width);

    // input pair, steered to the tail's limit each way
    g1 = gm1 * `at_level(gm1_low, gm1_high);
    vd = V(inp, vss) - V(inn, vss) + vos;
    if (vd > 0)
      i1 = i1_dn * tanh(g1 * vd / i1_dn);
    else
      i1 = i1_up * tanh(g1 * vd / i1_up);

    // folding and mirror pole pair: p carries the output current, q its rate of change
    // over the pair's natural frequency, and q is limited to the stage's own slew.
    // After the pair was steered the booster nodes recover slowly, so the current returns
    // to zero at its own, lower slew.
    side = 0.5 * (1 + tanh(V(p) / side_width));
    rising = side * limit_dn + (1 - side) * return_up;
    falling = side * return_dn + (1 - side) * limit_up;
    if (V(q) > 0)
      I(p) <+ -wn * rising * tanh(V(q) / rising);
    else
      I(p) <+ -wn * falling * tanh(V(q) / falling);
    I(p) <+ -leak * wn * V(q) + ddt(V(p));
    I(q) <+ -wn * (i1 * rn - V(p) - V(q) / q1) + ddt(V(q));

    // O1 with R1 and C1, parked to VSS
    I(o1, vss) <+ bias * V(p) / rn;
    I(o1, vss) <+ (V(o1, vss) - vo1) / r1 + c1 * ddt(V(o1, vss));
    I(o1, vss) <+ (1 - bias) * c1 / t_park * V(o1, vss);

    // output device, EKV forward and reverse currents
    vg = V(o1, vss);
    vo = V(out, vss);
    vp = (vg - vt2 + sigma2 * vo) / n2;
    forward = pow(`softplus(vp / (2 * ut2)), 2);
    reverse = pow(`softplus((vp - vo) / (2 * ut2)), 2);
    // Take the length modulation on a drain voltage kept above zero, so that a negative OUT
    // cannot reverse the device's current.
    i_n = is2 * (forward - reverse) * (1 + lambda2 * 2 * ut2 * `softplus(vo / (2 * ut2)));

    // load, nearly constant
    i_p = bias * (ip2 - gp2 * vo);

    // output node
    I(out, vss) <+ i_n - i_p;
    I(out, vss) <+ cout * ddt(vo);
    I(out, vss) <+ (1 - bias) * (cc + cout) / t_park * vo;

    // The load's gate sits on the VBP2 bias, which OUT moves through the load's overlap.
    I(out, zb) <+ cb2 * ddt(V(out, zb));
    I(zb, vss) <+ V(zb, vss) / rb2;

    // Miller branch and the device's own overlap
    I(o1, zc) <+ cc * ddt(V(o1, zc));
    I(zc, out) <+ V(zc, out) / rz;
    I(o1, out) <+ cgd2 * ddt(V(o1, out));

    // Load the inputs with the pair's capacitance. cdiff kicks the column line
    // through its source resistance while the output slews, as the transistors do.
    // The pair's currents lead their voltage by tin near the crossover, which gives
    // the inputs the negative conductance that the transistors show there.
    // Carry each lead on a node of its own, already scaled by tin, because a bare rate of
    // change reaches 1e8 V/s on an edge and stalls the time step.
    // Write each capacitance that moves with the level as a charge inside ddt. A level-dependent
    // factor outside ddt stalls the time step at the first edge.
    I(rate_p) <+ V(rate_p) - tin * ddt(V(inp, vss));
    I(rate_n) <+ V(rate_n) - tin * ddt(V(inn, vss));
    I(rate_d) <+ V(rate_d) - tin * ddt(V(inp, inn));
    I(inp, vss) <+ ddt(cin * half * `charge(V(inp, vss), cin_low, cin_high) + cin * V(rate_p));
    I(inn, vss) <+ ddt(cin * half * `charge(V(inn, vss), cin_low, cin_high) + cin * V(rate_n));
    I(inp, inn) <+ ddt(cdiff * `at_level(cdiff_low, cdiff_high) * (V(inp, inn) + V(rate_d)));
  end
endmodule
