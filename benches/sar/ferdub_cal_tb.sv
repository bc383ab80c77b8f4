// ferdub_cal_tb: the calibration controller's self-checking bench (the ferdub specification,
// section 5: "Logic has a self-checking bench around the model"; the ferdub architecture,
// sections 3 and 5, bench `sar`).
//
// Around the controller stands a behavioural model of the DC path as calibration sees it: input
// held at REF, one port stepped fully so that the Gilbert cell passes the other port's DC to the
// output, and the StrongARM comparator at the buffer output. With port B stepped "+" the
// comparator sees GAIN * VA + VOS_OUT (+ its own offset and noise), with port B stepped "-" it sees
// -GAIN * VA + VOS_OUT; likewise for port B with port A stepped. VA and VB are the ports' offsets
// with their trims, input-referred: Vx + (ca - 32) LSB_A and Vy + (cb - 32) LSB_B, so a port's
// null code is 32 - offset / LSB, a whole number only in the centre case. Trim A also moves port B a little
// through the followers (KBA), which port B's search must absorb. The output-side offset is the
// same in both signs of a pass, so only the sign alternation and the mean cancel it.
//
// The comparator decides on clk's fall from the codes set on the rise before, as in the ferdub
// architecture, section 3. A step switched on the port lingers as a decaying error at the
// comparator (TAU_STEP), which is why the controller lets a new step settle before it decides.
//
// SP - SN is port A's offset with its trim less what is made behind SP/SN (VQ: the iso switches
// and the quad). A step of trim A reaches it at once but for K_TAIL of the step, which follows
// with the splitter's tail (TAU_TAIL). The splitter's DC restore sees SP - SN through its
// low-pass (one pole, TAU_R) and compares it with its reference (cr - 256) LSB_R. Its latch
// decides while clk is low, from the code set on the rise before, and gives rq = 1 when the
// filtered SP - SN lies above the reference. Trim A's final step at the start of pass B+ moves
// SP - SN by several mV, and its tail is still there at the latch's first decisions.
//
// Each check that fails prints one line and adds one to the failure count; the last lines are
// `failures = N` and `checks = N`.

`timescale 1ns / 100ps

module ferdub_cal_tb;

    localparam real TCLK     = 40.0;   // ns: 25 MHz calibration clock
    localparam real LSB_A    = 0.80;   // mV a code at port A (25.5 mV of span over 32 codes)
    localparam real LSB_B    = 0.78;   // mV a code at port B, a little apart from A's on purpose
    localparam real GAIN     = 10.0;   // DC gain from either port to the comparator's input
    localparam real KBA      = 0.05;   // port B moves by KBA of port A's trim step (followers)
    localparam real E_STEP   = 100.0;  // mV at the comparator just after a step is switched
    localparam real TAU_STEP = 20.0;   // ns; 0.09 mV left 140 ns later, where bit 5 is decided
    localparam real LSB_R    = 0.08;   // mV a code of the restore's reference
    localparam real K_TAIL   = 0.09;   // of a trim A step, reaching SP - SN with the splitter's tail
    localparam real TAU_TAIL = 30.0;   // ns; 0.16 mV of a 13 mV step left 60 ns later, 0.011 mV 140 ns later
    localparam real TAU_R    = 10.0;   // ns; the restore's low-pass: 0.25 % of a step left 60 ns later
    localparam real E_SWAP   = 0.5;    // mV at the restore's latch when port A's step changes sign
    localparam real TAU_SWAP = 15.0;   // ns; 0.13 mV left 20 ns later, under 0.001 mV 100 ns later
    localparam int  MAX_CYC  = 44;     // the controller's own bound: done within 44 cycles of en

    logic       clk = 1'b0, en = 1'b0, cmp = 1'b0, rq = 1'b0;
    logic       hold, cal, done, sat;
    logic [1:0] sa, sb;
    logic [5:0] ca, cb;
    logic [8:0] cr;

    ferdub_cal dut (.clk, .en, .cmp, .rq, .hold, .cal, .sa, .sb, .ca, .cb, .cr, .done, .sat);

    always #(TCLK / 2) clk = ~clk;

    int failures = 0, checks = 0;

    // One check: counted; a failure prints a line that says what and when (no "=" in it, so that
    // the line is never read as a figure).
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ---- The analog model

    real vx, vy, vos_out, vos_cmp, sigma;   // the case's offsets (mV) and comparator noise (mV rms)
    int  seed = 20261221;                   // fixed: the noise is the same on every run
    real t_step = 0.0;                      // when the step last changed

    always @(sa or sb) t_step = $realtime;

    function automatic real port_a(input int code_a);
        return vx + (code_a - 32) * LSB_A;
    endfunction

    function automatic real port_b(input int code_b, input int code_a);
        return vy + (code_b - 32) * LSB_B + KBA * (code_a - 32) * LSB_A;
    endfunction

    // OUTP - OUTN at the comparator, noiseless, for a step and the codes. sign: +1 for "+", -1 for "-".
    function automatic real v_cmp(input bit searched_b, input int sign, input int code_a, input int code_b);
        real port;
        port = searched_b ? port_b(code_b, code_a) : port_a(code_a);
        return sign * GAIN * port + vos_out + vos_cmp;
    endfunction

    // The StrongARM decides while clk is low; its latch holds the decision for the next rise.
    always @(negedge clk) if (cal) begin
        real v;
        case ({sa, sb})
            4'b00_01: v = v_cmp(0, +1, ca, cb);
            4'b00_10: v = v_cmp(0, -1, ca, cb);
            4'b01_00: v = v_cmp(1, +1, ca, cb);
            4'b10_00: v = v_cmp(1, -1, ca, cb);
            default:  v = vos_out + vos_cmp;   // no port overdriven (the monitor flags what is illegal)
        endcase
        v += E_STEP * $exp(-($realtime - t_step) / TAU_STEP);
        if (sigma > 0.0) v += sigma * $dist_normal(seed, 0, 1000) / 1000.0;
        cmp <= (v > 0.0);
    end

    // ---- The restore: SP - SN with the splitter's tail, through its low-pass, and its latch

    real vq;                 // port A's offset made behind SP/SN (mV)
    real tail_from = 0.0;    // SP - SN less its settled value, when trim A last moved
    real lag_from  = 0.0;    // the filter's output less the settled SP - SN, when trim A last moved
    real t_ca      = 0.0;    // when trim A last moved
    real seen;               // the filtered SP - SN at the latch's last decision

    // SP - SN settled
    function automatic real sp_sn(input int code_a);
        return port_a(code_a) - vq;
    endfunction

    function automatic real tail(input real t);
        return tail_from * $exp(-(t - t_ca) / TAU_TAIL);
    endfunction

    // The filter's output less the settled SP - SN: one pole driven by the tail
    function automatic real lag(input real t);
        real c;
        c = tail_from * TAU_TAIL / (TAU_TAIL - TAU_R);
        return c * $exp(-(t - t_ca) / TAU_TAIL) + (lag_from - c) * $exp(-(t - t_ca) / TAU_R);
    endfunction

    // Both states are taken just before ca moves, then the step is added to them.
    int ca_was = 32;
    always @(ca) begin
        real step, tail_now, lag_now;
        step      = sp_sn(ca) - sp_sn(ca_was);
        tail_now  = tail($realtime);
        lag_now   = lag($realtime);
        tail_from = tail_now - K_TAIL * step;
        lag_from  = lag_now - step;
        t_ca      = $realtime;
        ca_was    = ca;
    end

    // Port A's step changing sign (the iso switch that closes charges its quad gate from SP):
    // a kick at the restore's latch that decays with TAU_SWAP
    real t_swap = -1.0e9;
    always @(sa) if (sa == 2'b10) t_swap = $realtime;     // SA_N on: pass B-

    function automatic real swap_kick(input real t);
        return t >= t_swap ? E_SWAP * $exp(-(t - t_swap) / TAU_SWAP) : 0.0;
    endfunction

    always @(negedge clk) if (cal) begin
        seen = sp_sn(ca) + lag($realtime) + swap_kick($realtime);
        rq <= (seen > (int'(cr) - 256) * LSB_R);
    end

    // The restore's floored search: the floor of 256 + (SP - SN) / LSB_R within 0..511, that is the
    // highest code whose reference lies below the settled SP - SN, found by scanning every code.
    function automatic int restore_ref(input int code_a);
        int r;
        r = 0;
        for (int c = 1; c < 512; c++)
            if (sp_sn(code_a) > (c - 256) * LSB_R) r = c;
        return r;
    endfunction

    // ---- The reference: a floored search is the highest code (1..63) on the low side of the
    // null, or 0 when there is none; it is found here by scanning every code, not by bisection.
    function automatic int floor_ref(input bit searched_b, input int sign, input int code_a);
        int r;
        real v;
        r = 0;
        for (int c = 1; c < 64; c++) begin
            v = searched_b ? v_cmp(1, sign, code_a, c) : v_cmp(0, sign, c, 32);
            if (sign > 0 ? !(v > 0.0) : (v > 0.0)) r = c;   // plain: cmp = 0 keeps; inverted: cmp = 1
        end
        return r;
    endfunction

    // ---- Monitors that hold at every clock fall (the outputs change only on rises and on en)

    logic sat_was = 1'b0;
    always @(negedge en) sat_was = 1'b0;
    always @(negedge clk) begin
        check(sa != 2'b11 && sb != 2'b11, $sformatf("a port stepped both ways (sa %b, sb %b)", sa, sb));
        check(sa == 2'b00 || sb == 2'b00, $sformatf("both ports stepped at once (sa %b, sb %b)", sa, sb));
        if (sa != 2'b00 || sb != 2'b00)
            check(hold && cal, "a step is on with hold or cal low");
        if (done)
            check(!hold && !cal && sa == 2'b00 && sb == 2'b00, "hold, cal or a step is on after done");
        if (!en)
            check(at_reset(), "an output is off its reset value while en is low");
        if (en && sat_was)
            check(sat, "sat fell while en stayed high");
        sat_was = sat && en;
    end

    function automatic bit at_reset();
        return ca == 6'd32 && cb == 6'd32 && cr == 9'd256 && !hold && !cal && sa == 2'b00 && sb == 2'b00
               && !done && !sat;
    endfunction

    // ---- One calibration, traced rise by rise against the sequence of the controller's header

    real t_en, t_done;
    int  ref_a, ref_b, ref_c, ref_d;      // the last case's floored searches
    int  ref_r;                           // the last case's restore code
    logic [1:0] tr_sa [1:48];
    logic [1:0] tr_sb [1:48];
    logic [5:0] tr_ca [1:48];
    logic [5:0] tr_cb [1:48];
    logic [8:0] tr_cr [1:48];
    logic       tr_hc [1:48], tr_done [1:48], tr_sat [1:48];
    real        tr_seen [1:48];           // the filtered SP - SN at the latch before each rise

    // en rises now; the outputs are sampled 1 ns after each of the next 48 rises.
    task automatic trace_cal();
        en = 1'b1;
        t_en = $realtime;
        t_done = -1.0;
        for (int k = 1; k <= 48; k++) begin
            @(posedge clk);
            #1;
            tr_sa[k] = sa; tr_sb[k] = sb; tr_ca[k] = ca; tr_cb[k] = cb; tr_cr[k] = cr;
            tr_hc[k] = hold && cal; tr_done[k] = done; tr_sat[k] = sat; tr_seen[k] = seen;
            if (done && t_done < 0.0) t_done = $realtime - 1.0;
        end
        check(t_done >= 0.0 && t_done - t_en <= MAX_CYC * TCLK,
              $sformatf("done not within %0d cycles of en (%0.1f ns after it)", MAX_CYC, t_done - t_en));
    endtask

    // en rises `phase` ns after a clock rise.
    task automatic run_cal(input real phase);
        @(posedge clk);
        #(phase) trace_cal();
    endtask

    // The header's sequence: rises 1, 2 synchronise en; A+ on 3..11, A- on 12..20, B+ on 21..29,
    // B- on 30..38 (three settle cycles and six decisions each), then port A stays stepped "-"
    // and the input held on 39..42 while the restore decides its last bits; done on 43. The
    // restore's code is 256 on rises 1 to 24. With j of its bits decided, bits 8 down to 9 - j are
    // as the reference's code has them and bit 8 - j is on trial: j = 1, 2, 3 from rises 25, 27,
    // 29, then j = 4 from rise 33 (bit 5 waits out the step's change of sign on rise 30), one more
    // every second rise to j = 8 from rise 41, and the whole code from rise 43 on.
    // exact: noiseless, so sat is known rise by rise from the reference's searches.
    task automatic check_sequence(input string name, input bit exact);
        bit [4:0] ended;             // which searches have ended at their ends so far
        int p, j;
        bit running;
        logic [1:0] want_sa, want_sb;
        logic [8:0] want_cr;
        ended = 5'b00000;
        for (int k = 1; k <= 48; k++) begin
            p = k < 3 ? 0 : k >= 30 ? 3 : (k - 3) / 9;   // pass 0..3 on rises 3..42
            running = k >= 3 && k <= 42;
            want_sa = !running ? 2'b00 : p == 2 ? 2'b01 : p == 3 ? 2'b10 : 2'b00;
            want_sb = !running ? 2'b00 : p == 0 ? 2'b01 : p == 1 ? 2'b10 : 2'b00;
            check(tr_sa[k] == want_sa && tr_sb[k] == want_sb,
                  $sformatf("%s: rise %0d has sa %b sb %b, the sequence wants %b %b", name, k, tr_sa[k], tr_sb[k], want_sa, want_sb));
            check(tr_hc[k] == running, $sformatf("%s: rise %0d has hold and cal %b", name, k, tr_hc[k]));
            check(tr_done[k] == (k >= 43), $sformatf("%s: rise %0d has done %b", name, k, tr_done[k]));
            // The searched code holds 32 while the new step settles (no decision is taken); the
            // other code is 32 in A's passes and A's mean in B's.
            if (running && k <= 38 && (k - 3) % 9 < 4)
                check((p < 2 ? tr_ca[k] : tr_cb[k]) == 6'd32, $sformatf("%s: a decision during the settling, rise %0d", name, k));
            if (running)
                check(p < 2 ? tr_cb[k] == 6'd32 : tr_ca[k] == tr_ca[48],
                      $sformatf("%s: the code not searched moved on rise %0d", name, k));
            j = k < 25 ? 0 : k >= 43 ? 9 : k < 33 ? (k < 27 ? 1 : k < 29 ? 2 : 3) : (k - 25) / 2;
            want_cr = j == 9 ? 9'(ref_r) : (9'(ref_r) & ~((9'd1 << (9 - j)) - 9'd1)) | (9'd1 << (8 - j));
            check(tr_cr[k] == want_cr, $sformatf("%s: rise %0d has cr %0d, the sequence wants %0d", name, k, tr_cr[k], want_cr));
            if (exact) begin
                if (k == 12) ended[0] = ref_a == 0 || ref_a == 63;
                if (k == 21) ended[1] = ref_b == 0 || ref_b == 63;
                if (k == 30) ended[2] = ref_c == 0 || ref_c == 63;
                if (k == 39) ended[3] = ref_d == 0 || ref_d == 63;
                if (k == 43) ended[4] = ref_r == 0 || ref_r == 511;
                check(tr_sat[k] == (ended != 0), $sformatf("%s: rise %0d has sat %b", name, k, tr_sat[k]));
            end
        end
    endtask

    // A case: en low for three cycles, one calibration from en rising `phase` ns after a clock
    // rise, the codes against the reference. Noiseless (s = 0): equal to it; with noise: within
    // one code of the noiseless reference. learned: SP - SN at the reference's trim A code, which
    // sets VQ; the restore's code is checked against SP - SN at the code that trim A ended on.
    task automatic one_case(input string name, input real x, y, o_out, o_cmp, s, phase, learned);
        int want_ca, want_cb;
        real boundary;
        bit exact;
        vx = x; vy = y; vos_out = o_out; vos_cmp = o_cmp; sigma = s;
        exact = s == 0.0;
        ref_a = floor_ref(0, +1, 0);
        ref_b = floor_ref(0, -1, 0);
        want_ca = (ref_a + ref_b + 1) >> 1;
        vq = port_a(want_ca) - learned;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #1 check(at_reset(), $sformatf("%s: outputs not at reset with en low", name));
        run_cal(phase);
        ref_c = floor_ref(1, +1, ca);   // port B's passes see the code that port A ended on
        ref_d = floor_ref(1, -1, ca);
        want_cb = (ref_c + ref_d + 1) >> 1;
        ref_r = restore_ref(ca);
        // A case whose SP - SN lies on a reference step leaves the decision to the filter's tail.
        boundary = sp_sn(ca) / LSB_R - $floor(sp_sn(ca) / LSB_R);
        check(boundary > 0.01 && boundary < 0.99, $sformatf("%s: SP - SN lies on a reference step", name));
        check_sequence(name, exact);
        if (exact) begin
            check(ca == want_ca, $sformatf("%s: ca %0d, the reference (%0d + %0d + 1) >> 1 gives %0d", name, ca, ref_a, ref_b, want_ca));
            check(cb == want_cb, $sformatf("%s: cb %0d, the reference (%0d + %0d + 1) >> 1 gives %0d", name, cb, ref_c, ref_d, want_cb));
        end else begin
            check(ca + 1 >= want_ca && ca <= want_ca + 1, $sformatf("%s: ca %0d, more than a code from %0d", name, ca, want_ca));
            check(cb + 1 >= want_cb && cb <= want_cb + 1, $sformatf("%s: cb %0d, more than a code from %0d", name, cb, want_cb));
        end
        check(cr == ref_r, $sformatf("%s: cr %0d, the floor of %0.3f is %0d", name, cr, 256.0 + sp_sn(ca) / LSB_R, ref_r));
        $display("case %s: a %0d b %0d ca %0d (reference %0d); c %0d d %0d cb %0d (reference %0d); SP - SN %0.3f mV, cr %0d (reference %0d); sat %b",
                 name, ref_a, ref_b, ca, want_ca, ref_c, ref_d, cb, want_cb, sp_sn(ca), cr, ref_r, sat);
    endtask

    // The last case's trace kept, to show that the restore's search moves nothing else.
    logic [1:0] tw_sa [1:48];
    logic [1:0] tw_sb [1:48];
    logic [5:0] tw_ca [1:48];
    logic [5:0] tw_cb [1:48];
    logic       tw_hc [1:48], tw_done [1:48];

    task automatic keep_trace();
        for (int k = 1; k <= 48; k++) begin
            tw_sa[k] = tr_sa[k]; tw_sb[k] = tr_sb[k]; tw_ca[k] = tr_ca[k]; tw_cb[k] = tr_cb[k];
            tw_hc[k] = tr_hc[k]; tw_done[k] = tr_done[k];
        end
    endtask

    task automatic same_trace(input string name);
        for (int k = 1; k <= 48; k++)
            check(tr_sa[k] == tw_sa[k] && tr_sb[k] == tw_sb[k] && tr_ca[k] == tw_ca[k] && tr_cb[k] == tw_cb[k]
                  && tr_hc[k] == tw_hc[k] && tr_done[k] == tw_done[k],
                  $sformatf("%s: rise %0d differs from the same trims with another SP - SN", name, k));
    endtask

    // en falls `phase` ns after rise `k` of a calibration: every output is back to reset at once.
    // From rise 25 to 42 cr holds a trial bit under bit 8, so it is off 256 until en falls.
    task automatic abort_at(input string name, input int k, input real phase);
        @(posedge clk);
        #3 en = 1'b1;
        repeat (k) @(posedge clk);
        #(phase);
        if (k >= 25 && k <= 42)
            check(cr != 9'd256, $sformatf("%s: cr at 256 in the restore's search", name));
        en = 1'b0;
        #0.2 check(at_reset(), $sformatf("%s: outputs not at reset 0.2 ns after en fell past rise %0d", name, k));
    endtask

    initial begin
        logic [5:0] ca1, cb1;
        logic [8:0] cr1;
        vx = 0.0; vy = 0.0; vos_out = 0.0; vos_cmp = 0.0; sigma = 0.0; vq = 0.0;

        // Offsets on both ports across the span, output-side offsets large enough to part the
        // plus and minus searches by codes; en at several phases of the clock; SP - SN of either
        // sign for the restore (the last column, mV).
        one_case("centre",         0.00,   0.00,   5.0,  0.0, 0.0,  1.0,  -0.437);
        one_case("apart",          7.30, -11.60,  25.0,  1.5, 0.0, 39.0,   6.213);
        one_case("apart-swapped", -11.60,  7.30, -30.0, -2.0, 0.0, 17.3, -11.519);
        one_case("span-edges",    23.30, -23.90,  12.0,  0.7, 0.0,  5.5,  19.957);
        // Port A's plus search ends at 0 though its mean stays in range: sat rises after the first
        // pass and must hold through the other three (checked rise by rise).
        one_case("sat-sticky",    24.90,   3.10,  12.0,  0.0, 0.0, 22.0,   2.061);
        one_case("sat-cleared",    3.30,  -2.10,   8.0,  0.4, 0.0, 12.0,  -0.093);   // after en low, sat stays 0
        check(!sat, "sat-cleared: sat high after a calibration that saturated nothing");
        one_case("past-span",     35.00, -33.00,   6.0,  0.0, 0.0,  2.0,   9.131);
        check(ca == 6'd0 && cb == 6'd63 && sat, "past-span: codes not pinned at 0 and 63 with sat");
        one_case("past-span-2",  -40.00,  45.00,  -6.0,  0.0, 0.0, 31.0, -15.003);
        check(ca == 6'd63 && cb == 6'd0 && sat, "past-span-2: codes not pinned at 63 and 0 with sat");
        one_case("noisy",          3.10,  -4.40,  15.0,  0.5, 1.6, 11.0,   4.777);   // 0.2 LSB rms at the port
        one_case("noisy-2",      -12.20,   9.90,  -8.0, -0.3, 2.4, 27.0,  -3.311);   // 0.3 LSB rms

        // The restore's range: its ends set sat on rise 43 with no trim search at its end, the
        // codes next to them do not.
        one_case("restore-top",     2.10,  -1.70,  10.0,  0.3, 0.0, 14.0,  24.013);
        check(cr == 9'd511 && sat && !tr_sat[42], "restore-top: cr not pinned at 511, or sat not set by the restore alone");
        one_case("restore-bottom", -1.90,   2.60,  -9.0, -0.2, 0.0, 33.0, -23.087);
        check(cr == 9'd0 && sat && !tr_sat[42], "restore-bottom: cr not pinned at 0, or sat not set by the restore alone");
        one_case("restore-510",     2.10,  -1.70,  10.0,  0.3, 0.0,  6.0,  20.353);
        check(cr == 9'd510 && !sat, "restore-510: cr not 510 with sat low");
        one_case("restore-1",      -1.90,   2.60,  -9.0, -0.2, 0.0, 25.0, -20.357);
        check(cr == 9'd1 && !sat, "restore-1: cr not 1 with sat low");

        // Trim A's final step of 9.6 mV down onto SP - SN 0.028 mV under zero: its tail still
        // keeps bit 8 at the latch before rises 23 and 24, and no longer before rise 25.
        one_case("restore-settle",  0.30,   1.10, 100.0,  0.0, 0.0, 20.0,  -0.028);
        check(tr_ca[21] != tr_ca[20], "restore-settle: trim A did not step at the start of pass B+");
        check(tr_seen[23] > 0.0 && tr_seen[24] > 0.0 && tr_seen[25] < 0.0,
              $sformatf("restore-settle: the latch sees %0.4f, %0.4f and %0.4f mV before rises 23, 24 and 25, not over, over and under 0",
                        tr_seen[23], tr_seen[24], tr_seen[25]));

        // Bits 1 and 0 both cleared: cr is 302 after rises 39 and 40, 301 after rises 41 and 42
        // and 300 from rise 43, so either bit decided a rise early or late shows.
        one_case("restore-last-bits", 2.10,  -1.70,  10.0,  0.3, 0.0, 16.0,   3.551);
        check(tr_cr[39] == 9'd302 && tr_cr[40] == 9'd302 && tr_cr[41] == 9'd301 && tr_cr[42] == 9'd301
              && tr_cr[43] == 9'd300 && tr_done[43] && !tr_done[42],
              $sformatf("restore-last-bits: cr %0d, %0d, %0d, %0d and %0d on rises 39 to 43, not 302, 302, 301, 301 and 300",
                        tr_cr[39], tr_cr[40], tr_cr[41], tr_cr[42], tr_cr[43]));

        // SP - SN half a code under bit 5's trial (288) when port A's step changes sign on rise 30:
        // the kick (E_SWAP) is 1.6 codes over it 20 ns later, where bit 5 was once decided, and gone
        // by its decision before rise 33, so the code is 287
        one_case("restore-swap",     2.10,  -1.70,  10.0,  0.3, 0.0, 16.0,   2.520);
        check(cr == 9'd287, $sformatf("restore-swap: cr %0d, not 287", cr));

        // The same trims with SP - SN of the other sign: every other output the same, rise by rise.
        one_case("twin-plus",       7.30, -11.60,  25.0,  1.5, 0.0, 39.0,  13.717);
        keep_trace();
        one_case("twin-minus",      7.30, -11.60,  25.0,  1.5, 0.0, 39.0, -13.717);
        same_trace("twin-minus");

        // en dropped in each pass, between clock edges, then a whole new calibration.
        abort_at("abort in A+",  8, 13.3);
        abort_at("abort in A-", 17, 29.1);
        abort_at("abort in B+", 23,  7.7);
        abort_at("abort in B+ (cr's first decision)", 25, 2.1);
        abort_at("abort in B-", 37, 35.2);
        abort_at("abort in B- (bit 2's decision)", 38, 11.4);
        abort_at("abort after B- (bit 1's decision)", 41, 17.9);
        one_case("after-aborts",   7.30, -11.60,  25.0,  1.5, 0.0,  9.0,   6.213);

        // en held high after done starts nothing; then en low for 15 ns between two edges and
        // high again, twice in a row: a new calibration each time, with the same result.
        ca1 = ca; cb1 = cb; cr1 = cr;
        repeat (12) @(posedge clk);
        #1 check(done && ca == ca1 && cb == cb1 && cr == cr1 && !hold, "en held high after done: the controller moved");
        for (int n = 1; n <= 2; n++) begin
            @(posedge clk);
            #4  en = 1'b0;
            #15 check(at_reset(), $sformatf("en low after done (%0d): outputs not at reset", n));
            trace_cal();
            check_sequence($sformatf("again-%0d", n), 1);
            check(ca == ca1 && cb == cb1 && cr == cr1, $sformatf("en again after done (%0d): codes %0d %0d %0d, the first time %0d %0d %0d", n, ca, cb, cr, ca1, cb1, cr1));
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // A bound in simulated time: a controller that never finishes must not hang the bench.
    initial begin
        #(2000 * TCLK);
        $display("FAIL: the bench ran out of simulated time");
        $fatal(1, "time-out");
    end

endmodule
