// ferdub_model: behavioural model of ferdub's carrier path after calibration, for the records too
// long for the transistors (the ferdub specification, section 5; the ferdub architecture,
// section 5). Compiled by OpenVAF into an OSDI library that ngspice loads (pre_osdi).
//
// The model is a compressing squarer with the two port offsets, like the Gilbert cell it stands
// for, plus what the transistors show that a squarer lacks:
//
//   vin(t) = V(IN) - V(REF), into rin || cin (the splitter's input as the VCO tap sees it)
//   a      = ga vin through an all-pass (1 - s taua) / (1 + s taua)   port A's drive and its lag
//   b      = gb vin through an all-pass (1 - s taub) / (1 + s taub)   port B's drive and its lag
//   m      = <vin^2> / ms0, the tone's mean square (a pole at 1/(2 pi taur)) over its value at the fit
//   ua     = vca tanh((a + vx + lr m) / vca)             port A, compressed, offset vx
//   ub     = vcb tanh((b + vy) / vcb)                    port B, compressed, offset vy
//   y      = k (ua ub + sa li m dub/dt / (2 pi f0))      the product
//   OUTP - OUTN = y through the output pole at 1/(2 pi taup), about vcm
//
// Each port's lag at the tone is an all-pass, -2 atan(2 pi f tau), flat in gain like the delay
// through the splitter and the followers that it stands for (a delay itself, absdelay, is not
// continuous-time). The output pole sets the output's gain at f and 2f against DC.
//
// lr + j li is the non-offset leakage phasor, input-referred to port A as an offset at the tone's
// mean square of the fit: the ports' DC shift with the tone on (the splitter's stage 1 rectifies
// the single-ended tone, so lr m grows with the tone's power and builds up with taur) and what the
// ports' HD2 mixes down. Its quadrature part j li turns port B's tone by 90 degrees through
// dub/dt / (2 pi f0): exact at the fitted frequency f0, and growing as f / f0 away from it. sa is
// port A's mean slope of its tanh at the fit, so that li moves the output as an offset of port A.
//
// Continuous-time only (ddt and tanh): OpenVAF compiles cross, timer, transition, idtmod and
// absdelay but ngspice's OSDI interface runs them wrong. tools/model.py fits every parameter but
// vx and vy from block runs of the transistors at one corner; vx and vy are the offsets that the
// calibrated codes leave.

`include "disciplines.vams"
`include "constants.vams"

module ferdub_model(in, ref, outp, outn);
    inout in, ref, outp, outn;
    electrical in, ref, outp, outn;
    electrical na, nb, nm, ny;           // port A, port B, the tone's mean square, the product

    parameter real f0   = 1.22e9 from (0:inf);   // Hz, the tone the phases and li were fitted at
    parameter real rin  = 1e6    from (0:inf);   // ohm, input resistance between IN and REF
    parameter real cin  = 0      from [0:inf);   // F, input capacitance between IN and REF
    parameter real ga   = 1.0;                   // V/V, input to port A at DC
    parameter real gb   = 1.0;                   // V/V, input to port B at DC
    parameter real taua = 0      from [0:inf);   // s, port A's all-pass: lag 2 atan(2 pi f taua)
    parameter real taub = 0      from [0:inf);   // s, port B's all-pass
    parameter real vca  = 1.0    from (0:inf);   // V, port A's compression
    parameter real vcb  = 1.0    from (0:inf);   // V, port B's compression
    parameter real k    = 1.0;                   // 1/V, product to the differential output
    parameter real taup = 0      from [0:inf);   // s, output pole
    parameter real vx   = 0;                     // V, port A's offset
    parameter real vy   = 0;                     // V, port B's offset
    parameter real lr   = 0;                     // V, leakage phasor in phase with port A's offset
    parameter real li   = 0;                     // V, leakage phasor in quadrature
    parameter real sa   = 1.0;                   // port A's mean tanh slope at the fit
    parameter real ms0  = 0.01   from (0:inf);   // V^2, the tone's mean square at the fit
    parameter real taur = 20e-9  from (0:inf);   // s, build-up of the tone's mean square
    parameter real vcm  = 1.2;                   // V, output common mode
    parameter real rout = 1.0    from (0:inf);   // ohm, output source resistance

    real vin, m, ua, ub, y;

    analog begin
        vin = V(in, ref);
        I(in, ref) <+ vin / rin + ddt(cin * vin);

        I(na) <+ V(na) - ga * vin;           // 1 S to ga vin and taua F: ga vin through a pole
        I(na) <+ ddt(taua * V(na));          // at 1/(2 pi taua); 2 V(na) - ga vin is the all-pass
        I(nb) <+ V(nb) - gb * vin;
        I(nb) <+ ddt(taub * V(nb));
        I(nm) <+ V(nm) - vin * vin;
        I(nm) <+ ddt(taur * V(nm));

        m  = V(nm) / ms0;
        ua = vca * tanh((2 * V(na) - ga * vin + vx + lr * m) / vca);
        ub = vcb * tanh((2 * V(nb) - gb * vin + vy) / vcb);
        y  = k * (ua * ub + sa * li * m * ddt(ub) / (2 * `M_PI * f0));

        I(ny) <+ V(ny) - y;
        I(ny) <+ ddt(taup * V(ny));
        I(outp) <+ (V(outp) - vcm - 0.5 * V(ny)) / rout;
        I(outn) <+ (V(outn) - vcm + 0.5 * V(ny)) / rout;
    end
endmodule
