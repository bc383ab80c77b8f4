// ferdub_cal_cosim: ferdub_cal with one input vector and one output vector, the form that
// ngspice's d_cosim needs (its port list follows the module's vectors bit by bit). Compiled by
// Icarus Verilog into build/rtl/ferdub_cal_cosim.vvp and loaded through simulation = "ivlng";
// cells/ctl.spice holds the bridges and the d_cosim instance.
//
// d_cosim lists the bits of a vector from its most significant bit down, so the bridges in
// cells/ctl.spice name the nets in that order:
//   din  [3:0]  = {clk, en, cmp, rq}
//   dout [28:0] = {hold, cal, sa[0] (SA_P), sa[1] (SA_N), sb[0] (SB_P), sb[1] (SB_N),
//                  ca[5:0], cb[5:0], cr[8:0], done, sat}
//
// Time precision 100 ps, in this file and in ferdub_cal.sv: the shim between ngspice and Icarus
// reports an error whenever ngspice steps back (a rejected time step) by more than one tick of
// the simulation's precision after Icarus has advanced; rejected steps at the clock's edges reach
// about 10 ps, so a 1 ps precision fails the run. 100 ps ticks delay the controls by at most
// 100 ps, beside a 20 ns half cycle.

`timescale 1ns / 100ps

module ferdub_cal_cosim (
    input  wire [3:0]  din,
    output wire [28:0] dout
);

    wire       hold, cal, done, sat;
    wire [1:0] sa, sb;
    wire [5:0] ca, cb;
    wire [8:0] cr;

    ferdub_cal u_cal (
        .clk  (din[3]),
        .en   (din[2]),
        .cmp  (din[1]),
        .rq   (din[0]),
        .hold (hold),
        .cal  (cal),
        .sa   (sa),
        .sb   (sb),
        .ca   (ca),
        .cb   (cb),
        .cr   (cr),
        .done (done),
        .sat  (sat)
    );

    assign dout = {hold, cal, sa[0], sa[1], sb[0], sb[1], ca, cb, cr, done, sat};

endmodule
