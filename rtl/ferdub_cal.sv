// ferdub_cal: the calibration controller of ferdub, a synchronous 6-bit SAR that trims both ports
// of the Gilbert-cell doubler through the real signal path (the ferdub architecture, section 3;
// the design review, finding R6), and searches the splitter's DC restore's 9-bit reference code
// beside trim B's passes (the ferdub architecture, section 1, "The splitter's DC with the tone
// running").
//
// Ports
//   clk   calibration clock, 25 MHz from the host (40 ns a cycle)
//   en    enable, asynchronous to clk; low returns every output to reset at any time
//   cmp   the StrongARM comparator's latched decision
//   rq    the DC restore's latched decision: 1 when the filtered SP - SN lies above the reference
//   hold  input held at REF (the splitter's shunts to REF on)
//   cal   comparator's input switches closed, comparator clocked; the output servo holds its state
//   sa    port A step: sa[0] = SA_P (port A stepped "+"), sa[1] = SA_N (port A stepped "-")
//   sb    port B step: sb[0] = SB_P, sb[1] = SB_N
//   ca    trim A code, cb trim B code; 32 is mid-scale
//   cr    the DC restore's reference code, (cr - 256) LSB at SP - SN; 256 is mid-scale
//   done  calibration finished (stays high until en falls); also the restore's ON
//   sat   one of the four passes ended at code 0 or 63, or the restore's search at 0 or 511
//         (sticky until en falls)
//
// Comparator convention: cmp = 1 means OUTP > OUTN at the comparator's inputs. In a plain pass a
// higher code raises OUTP - OUTN, so cmp = 1 says the trial code is too high and clears the trial
// bit; cmp = 0 keeps it. In an inverted pass (the other port stepped "-", which turns the sign of
// the port gain over) a higher code lowers OUTP - OUTN, so cmp = 0 clears the trial bit and cmp = 1
// keeps it. Either way the search floors: it ends on the highest code on the low side of the null.
//
// Sequence (clock rises counted from the first rise that samples en high, R1):
//   R1, R2   en through two flops (the second flop's output is en_s)
//   R3       hold = cal = 1, sb = SB_P, ca = cb = 32                   pass A+ (plain)
//   R3..R12  A+: R3 to R6 settle the step (SETTLE = 3 cycles; no decision is taken); the trial
//            bit of 5 is the code 32 itself; R7..R12 take the decisions on bits 5..0. Result a.
//   R12      sb = SB_N, ca = 32                                       pass A- (inverted)
//   R12..R21 A-, as A+. Result b.
//   R21      ca = (a + b + 1) >> 1, sb = 0, sa = SA_P, cb = 32         pass B+ (plain)
//            cr = 256 with bit 8 on trial                             the restore's search
//   R21..R30 B+. Result c.
//   R30      sa = SA_N, cb = 32                                       pass B- (inverted)
//   R30..R39 B-. Result d.
//   R25..R43 the restore's search: R25, R27, R29 decide bits 8..6; bit 5, on trial from R29,
//            on R33; R35, R37, .., R43 bits 4..0
//   R39      cb = (c + d + 1) >> 1; port A stays stepped and the input held
//   R43      cr final, sa = 0, hold = cal = 0, done = 1
// A pass is 9 cycles: three to settle the new step and six decisions. The step is a whole port
// switched by hundreds of mV; releasing port B's step leaves the lower gates recovering for about
// 100 ns (a forced-step transient from pass A- into pass B+ at ss_hot: 0.27 mV of error at the
// output 60 ns after the switch, where one settle cycle put the first decision, against 0.1 LSB
// of budget; 0.025 mV after 140 ns, where three put it; design notes). The trial bit is set on
// clk's rise, the analog settles while clk is high, the StrongARM decides while clk is low and its
// SR latch holds the decision, and the SAR takes it on the next rise: one bit a cycle.
//
// The restore's search runs with trim A final and the input held. It has no redundancy, so the
// error of SP - SN at a decision stays in the learned code, against 0.05 mV of budget. Trim A's
// final step on R21 (up to about 13 mV) settles through the splitter with a tail of about 30 ns:
// 0.09 to 0.16 mV are left at the latch before R23 and under 0.024 mV before R25, so bit 8 is
// decided on R25, four cycles after the step. Every other bit is decided on the second rise after
// its trial, bits 1 and 0 too (80 ns of the 2 us, for settling margin). Port A's step changes sign
// on R30, and the iso switch that closes charges its quad gate from SP: in a mismatch sample at
// ff_cold the restore's amplifier output was still 73 mV (about 5 codes) off at the decision
// before R31 (design notes), so bit 5 waits to R33. rq = 1 keeps the trial bit, rq = 0 clears it,
// and the next bit goes on trial on the same rise. The search floors: it ends on the highest code
// whose reference lies below SP - SN, or 0 when there is none; the restore then holds half a step
// above it.
//
// Cycle budget: done rises on R43, 42 cycles after R1. en rises asynchronously up to one cycle
// before R1, and one more cycle is lost if en misses R1's setup window: at most 44 cycles from en
// to done, 1.76 us at 25 MHz (the specification's row is 2 us).
//
// Reset: en low clears every flop asynchronously (codes 32, cr = 256, hold = cal = 0, sa = sb = 0,
// done = 0, sat = 0). Its release is synchronised by the two flops: while en_s is low the state
// flops hold their reset values whatever the timing of the release, so no flop beyond the
// synchroniser can go metastable. A later en starts a new calibration.

`timescale 1ns / 100ps

module ferdub_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       rq,
    output logic       hold,
    output logic       cal,
    output logic [1:0] sa,
    output logic [1:0] sb,
    output logic [5:0] ca,
    output logic [5:0] cb,
    output logic [8:0] cr,
    output logic       done,
    output logic       sat
);

    localparam logic [5:0] MID   = 6'd32;
    localparam logic [1:0] P_AP  = 2'd0;   // port A searched, port B stepped "+", plain
    localparam logic [1:0] P_AN  = 2'd1;   // port A searched, port B stepped "-", inverted
    localparam logic [1:0] P_BP  = 2'd2;   // port B searched, port A stepped "+", plain
    localparam logic [1:0] P_BN  = 2'd3;   // port B searched, port A stepped "-", inverted
    localparam logic [1:0] STEP_P = 2'b01;  // {N, P}
    localparam logic [1:0] STEP_N = 2'b10;
    localparam logic [3:0] SETTLE = 4'd3;   // cycles that a new step settles before bit 5 is decided
    localparam logic [3:0] LAST   = SETTLE + 4'd5;   // the cycle that decides bit 0
    localparam logic [8:0] CR_MID = 9'd256;

    // Two-flop synchroniser of en; en low clears it at once.
    logic en_s1, en_s;
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_s1 <= 1'b0;
            en_s  <= 1'b0;
        end else begin
            en_s1 <= 1'b1;
            en_s  <= en_s1;
        end
    end

    logic       run;     // a pass is in progress
    logic [1:0] pass;    // which of the four passes
    logic [3:0] cyc;     // 0..SETTLE-1: settle; SETTLE..LAST: decide bits 5..0
    logic [5:0] trial;   // one-hot trial bit
    logic [5:0] first;   // result of the plus pass of the port being searched

    // The decision of this cycle, applied to the code being searched.
    wire [5:0] cur       = pass[1] ? cb : ca;
    wire       clear     = cmp ^ pass[0];              // plain: cmp = 1 clears; inverted: cmp = 0
    wire [5:0] decided   = clear ? (cur & ~trial) : cur;
    wire [5:0] next_code = decided | (trial >> 1);     // set the next trial bit (none after bit 0)
    wire [6:0] sum       = {1'b0, first} + {1'b0, decided} + 7'd1;
    wire [5:0] mean      = sum[6:1];                   // (plus + minus + 1) >> 1, at most 63

    // The restore's search
    logic [8:0] cr_trial;   // one-hot trial bit of cr

    // The restore's last two decisions come after pass B-, with the input still held
    logic       tailing;    // pass B- has ended; the restore decides bits 1 and 0
    logic [1:0] tail_cyc;   // the coming rise is R40 + tail_cyc

    // The coming rise's number in passes B+ (R22..R30), B- (R31..R39) and the tail (R40..R43),
    // and whether it takes rq: every odd rise from R25 to R43 but R31
    wire [5:0] cr_rise = tailing ? (6'd40 + {4'b0000, tail_cyc}) : ({2'b00, cyc} + (pass[0] ? 6'd31 : 6'd22));
    wire       cr_take = run && (pass[1] || tailing) && cr_rise[0] && cr_rise >= 6'd25 && cr_rise != 6'd31;

    wire [8:0] cr_decided = rq ? cr : (cr & ~cr_trial);
    wire [8:0] cr_next    = cr_decided | (cr_trial >> 1);
    wire       cr_end     = (cr_decided == 9'd0) || (cr_decided == 9'd511);

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            run   <= 1'b0;
            pass  <= P_AP;
            cyc   <= 4'd0;
            trial <= MID;
            first <= MID;
            hold  <= 1'b0;
            cal   <= 1'b0;
            sa    <= 2'b00;
            sb    <= 2'b00;
            ca    <= MID;
            cb    <= MID;
            done  <= 1'b0;
            sat   <= 1'b0;
            tailing  <= 1'b0;
            tail_cyc <= 2'd0;
        end else if (!run) begin
            if (en_s && !done) begin                  // start: pass A+
                run   <= 1'b1;
                pass  <= P_AP;
                cyc   <= 4'd0;
                trial <= MID;
                hold  <= 1'b1;
                cal   <= 1'b1;
                sb    <= STEP_P;
                ca    <= MID;
                cb    <= MID;
            end
        end else if (tailing) begin                   // R40 to R43: the restore's bits 1 and 0
            if (tail_cyc != 2'd3) begin
                tail_cyc <= tail_cyc + 2'd1;
            end else begin                            // R43: release
                sat     <= sat | cr_end;
                sa      <= 2'b00;
                hold    <= 1'b0;
                cal     <= 1'b0;
                run     <= 1'b0;
                done    <= 1'b1;
                tailing <= 1'b0;
            end
        end else if (cyc < SETTLE) begin
            cyc <= cyc + 4'd1;                        // the step settles; bit 5 is on trial
        end else if (cyc != LAST) begin
            cyc   <= cyc + 4'd1;
            trial <= trial >> 1;
            if (pass[1]) cb <= next_code;
            else         ca <= next_code;
        end else begin                                // bit 0 decided: the pass ends
            cyc   <= 4'd0;
            trial <= MID;
            sat   <= sat | (decided == 6'd0) | (decided == 6'd63);
            case (pass)
                P_AP: begin
                    first <= decided;
                    ca    <= MID;
                    sb    <= STEP_N;
                    pass  <= P_AN;
                end
                P_AN: begin
                    ca    <= mean;
                    cb    <= MID;
                    sb    <= 2'b00;
                    sa    <= STEP_P;
                    pass  <= P_BP;
                end
                P_BP: begin
                    first <= decided;
                    cb    <= MID;
                    sa    <= STEP_N;
                    pass  <= P_BN;
                end
                default: begin                        // P_BN: trim B final; port A stays stepped and the
                    cb       <= mean;                 // input held while the restore decides bits 1 and 0
                    tailing  <= 1'b1;
                    tail_cyc <= 2'd0;
                end
            endcase
        end
    end

    // Bit 0 is taken on R43, the rise on which the tail releases and sets sat from cr_end.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            cr       <= CR_MID;
            cr_trial <= CR_MID;
        end else if (cr_take) begin
            cr       <= cr_next;
            cr_trial <= cr_trial >> 1;
        end
    end

endmodule
