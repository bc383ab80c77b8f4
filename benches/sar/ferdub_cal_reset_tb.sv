// ferdub_cal_reset_tb: the calibration controller's reset test in Icarus (the ferdub
// specification, section 5: a reset test "that fails on any unknown output").
//
// Every flop starts unknown, as Icarus starts them; the inputs start unknown too. en low must
// clear every output, whether the clock is still unknown or running and whether cmp is unknown
// or known, and the outputs must stay known after en rises, through the synchroniser and into
// the search. rq stays unknown except before the rises that take the restore's decisions, so a
// controller that reads it at any other rise turns an output unknown. Each output bit that is x or z at a look adds one to the count, printed last as
// `x_after_reset = N`, with `looks = N`. A controller that leaves any output flop out of its
// reset fails here.

`timescale 1ns / 100ps

module ferdub_cal_reset_tb;

    logic       clk, en, cmp, rq;   // unknown at the start
    logic       hold, cal, done, sat;
    logic [1:0] sa, sb;
    logic [5:0] ca, cb;
    logic [8:0] cr;

    ferdub_cal dut (.clk, .en, .cmp, .rq, .hold, .cal, .sa, .sb, .ca, .cb, .cr, .done, .sat);

    int unknown = 0, looks = 0;

    // Counts the unknown output bits now, and names the look that found any.
    task automatic look(input string when);
        logic [28:0] outs;
        int n;
        outs = {hold, cal, sa, sb, ca, cb, cr, done, sat};
        n = 0;
        for (int i = 0; i < 29; i++) if ($isunknown(outs[i])) n++;
        looks++;
        unknown += n;
        if (n != 0) $display("FAIL at %0.1f ns: %0d output bits unknown (%s), outputs %b", $realtime, n, when, outs);
    endtask

    // The clock stays unknown for 30 ns, then runs at 25 MHz.
    initial begin
        #30 clk = 1'b0;
        forever #20 clk = ~clk;
    end

    initial begin
        #5  en = 1'b0;                      // reset with clock and cmp unknown
        #1  look("en low, clock and cmp unknown");
        repeat (3) @(posedge clk);
        #1  look("en low, clock running, cmp unknown");
        cmp = 1'b0;
        repeat (2) @(posedge clk);
        #1  look("en low, cmp 0");
        cmp = 1'b1;
        repeat (2) @(negedge clk);
        #1  look("en low, cmp 1");
        // en rises between edges with cmp unknown: the synchroniser and the settle cycles take
        // no decision, so nothing may turn unknown.
        cmp = 1'bx;
        #5  en = 1'b1;
        #1  look("en just high, before a clock edge");
        for (int k = 1; k <= 5; k++) begin
            @(posedge clk);
            #1 look($sformatf("rise %0d after en, cmp unknown", k));
        end
        // From the first decision on, cmp is known: alternating decisions through all four passes.
        // rq is known only before rises 25, 27, 29 and 33, 35, .., 43.
        for (int k = 6; k <= 47; k++) begin
            @(negedge clk) begin
                cmp = k[0];
                rq  = (k >= 25 && k <= 43 && k[0] && k != 31) ? k[1] : 1'bx;
            end
            @(posedge clk);
            #1 look($sformatf("rise %0d after en", k));
        end
        if (done !== 1'b1) begin
            $display("FAIL: done not high 47 rises after en");
            unknown++;
        end
        $display("x_after_reset = %0d", unknown);
        $display("looks = %0d", looks);
        $finish;
    end

    // A bound in simulated time: a controller or clock that stalls must not hang the test.
    initial begin
        #5000;
        $display("FAIL: the reset test ran out of simulated time");
        $fatal(1, "time-out");
    end

endmodule
