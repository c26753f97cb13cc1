// Kudzu-drive driver model

`include "disciplines.vams"
`include "constants.vams"

module kd_driver(inp, inn, out, vdd, vss, pd);
  inout inp, inn, out, vdd, vss, pd;
  electrical inp, inn, out, vdd, vss, pd;
  electrical x1, x2, b;

  // gain of the model alone, before rout and the load on OUT
  parameter real a0_db = 72 from (0:200);          // open-loop DC gain (dB)
  parameter real ugb = 70e6 from (0:inf);          // unity-gain frequency (Hz)
  parameter real pm = 65 from (1:179);             // phase margin at ugb, zero included (deg)
  parameter real fz = 1e12 from (0:inf);           // zero of the nulling resistor (Hz)
  parameter real sr_rise = 60e6 from (0:inf);      // slew rate of a rising output (V/s)
  parameter real sr_fall = 60e6 from (0:inf);      // slew rate of a falling output (V/s)
  parameter real rout = 50 from (0:inf);           // output resistance into the load (Ohm)
  parameter real vos = 0;                          // input offset, added at INP (V)
  parameter real cin = 20e-15 from [0:inf);        // input capacitance at INP and INN (F)
  parameter real cdiff = 0 from [0:inf);           // capacitance between INP and INN (F)

  // power-down
  parameter real t_wake = 30e-9 from (0:inf);      // time constant of the bias on release (s)
  parameter real t_park = 1e-9 from (0:inf);       // time for the park switches to pull O1 down (s)

  // integrating node, normalised to 1 pF
  real c1, gm, r1, i_rise, i_fall, lead, lag, f2, tau2, tauz, a0, vd, i1, en, bias;

  analog begin
    c1 = 1e-12;
    a0 = pow(10, a0_db / 20);

    // Place the second pole from the phase margin, with the nulling zero's lead
    // counted, and set gm so that the crossover stays at ugb.
    lead = atan(ugb / fz);
    lag = `M_PI / 2 - pm * `M_PI / 180 + lead;
    if (lag <= 0 || lag >= `M_PI / 2)
      $fatal(1, "kd_driver: pm = %g deg cannot be reached with fz = %g Hz", pm, fz);
    f2 = ugb / tan(lag);
    tau2 = 1 / (2 * `M_PI * f2);
    tauz = 1 / (2 * `M_PI * fz);
    gm = 2 * `M_PI * ugb * c1 * sqrt((1 + pow(ugb / f2, 2)) / (1 + pow(ugb / fz, 2)));
    r1 = a0 / gm;

    // slew: the transconductor's current limit on each edge
    i_rise = sr_rise * c1;
    i_fall = sr_fall * c1;

    // bias state: 1 when released, 0 when parked
    en = V(pd, vss) > 0.5 * V(vdd, vss) ? 0 : 1;
    I(b) <+ V(b) - en;
    I(b) <+ t_wake * ddt(V(b));
    bias = min(max(V(b), 0), 1);

    // tanh-limited input transconductor
    vd = V(inp, vss) - V(inn, vss) + vos;
    if (vd > 0)
      i1 = i_rise * tanh(gm * vd / i_rise);
    else
      i1 = i_fall * tanh(gm * vd / i_fall);

    // integrating node with the DC gain and the dominant pole, parked to VSS
    I(x1, vss) <+ -bias * i1;
    I(x1, vss) <+ V(x1, vss) / r1 + c1 * ddt(V(x1, vss));
    I(x1, vss) <+ (1 - bias) * c1 / t_park * V(x1, vss);

    // second pole and nulling zero
    I(x2, vss) <+ V(x2, vss) - V(x1, vss) - tauz * ddt(V(x1, vss));
    I(x2, vss) <+ tau2 * ddt(V(x2, vss));

    // output resistance into the real load
    I(out, vss) <+ (V(out, vss) - V(x2, vss)) / rout;

    // Load the inputs with the pair's capacitance. cdiff kicks the column line
    // through its source resistance while the output slews, as the transistors do.
    I(inp, vss) <+ cin * ddt(V(inp, vss));
    I(inn, vss) <+ cin * ddt(V(inn, vss));
    I(inp, inn) <+ cdiff * ddt(V(inp, inn));
  end
endmodule
