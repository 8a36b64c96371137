`timescale 1ns / 1ps
// Reset test of the test-mode counter (rtl/tm_counter.sv) in Icarus:
//   iverilog -g2012 -Wall -Wno-timescale benches/tm_counter_reset_tb.sv rtl/tm_counter.sv
// (run by scripts/reset_test.py). rst_n is held low from time 0 with clk_ref running, and osc and
// tm_en in the states a tester could leave them: unknown, then osc toggling and tm_en high. Every
// output bit (code[11:0], valid, tm_sw) that is X or Z is counted at instants during reset and
// just after its release, and once the measurement that follows has ended. A second reset comes
// in the middle of a measurement, with osc and tm_en unknown again, and is released with tm_en low
// and osc left unknown (the osc domain stays cleared). The last line is
//   reset_unknowns = N
// (the sum over all instants); vvp exits 0 whatever N is, so the runner parses that line.

module tm_counter_reset_tb;

    localparam real T_REF = 125.0;     // 8 MHz clk_ref
    localparam real T_OSC = 232.0;     // 4.3 MHz osc

    logic        clk_ref = 1'b0;
    logic        rst_n;                // no initial value: driven low at time 0, a real negedge
    logic        tm_en;
    wire         osc;
    wire  [11:0] code;
    wire         valid, tm_sw;

    // osc: unknown (the comparator not yet driven), toggling, or stopped low
    localparam int OSC_X = 0, OSC_RUN = 1, OSC_LOW = 2;
    int   osc_mode = OSC_X;
    logic osc_tog = 1'b0;
    assign osc = (osc_mode == OSC_RUN) ? osc_tog : (osc_mode == OSC_LOW) ? 1'b0 : 1'bx;

    always #(T_REF / 2) clk_ref = ~clk_ref;
    always #(T_OSC / 2) osc_tog = ~osc_tog;

    tm_counter dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .tm_en(tm_en), .osc(osc),
        .code(code), .valid(valid), .tm_sw(tm_sw)
    );

    int unsigned unknowns = 0;
    int unsigned samples = 0;

    task automatic sample(input string what);
        int n;
        n = 0;
        for (int i = 0; i < 12; i++)
            if ($isunknown(code[i])) n++;
        if ($isunknown(valid)) n++;
        if ($isunknown(tm_sw)) n++;
        unknowns += n;
        samples++;
        $display("sample %0d at %0t, %s: %0d unknown bits (code %b valid %b tm_sw %b)",
                 samples, $time, what, n, code, valid, tm_sw);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // first reset: from time 0, with tm_en and osc unknown
        rst_n = 1'b0;
        tm_en = 1'bx;
        #1     sample("reset from time 0, tm_en and osc unknown");
        #299   sample("reset, tm_en and osc unknown");
        osc_mode = OSC_RUN;
        #600   sample("reset, osc toggling, tm_en unknown");
        tm_en = 1'b1;
        #300   sample("reset, osc toggling, tm_en high");
        #329   rst_n = 1'b1;                                  // 1530 ns, between clk_ref edges
        #1     sample("just after release");
        #(T_REF)     sample("one clk_ref cycle after release");
        #(3 * T_REF) sample("four cycles after release (tm_sw high)");
        #(170 * T_REF) sample("in the counting window");
        #(260 * T_REF) sample("after the measurement (valid high)");

        // second reset, in the middle of a measurement, with tm_en and osc unknown again
        tm_en = 1'b0;
        #(10 * T_REF) tm_en = 1'b1;
        #(200 * T_REF);
        rst_n = 1'b0;
        tm_en = 1'bx;
        osc_mode = OSC_X;
        #1     sample("second reset mid-measurement, tm_en and osc unknown");
        #500   sample("second reset");
        tm_en = 1'b0;
        #530   rst_n = 1'b1;                                  // released with osc still unknown
        #1     sample("just after the second release, tm_en low, osc unknown");
        #(T_REF)     sample("one cycle after the second release");
        #(4 * T_REF) sample("five cycles after the second release");
        osc_mode = OSC_RUN;
        #(200 * T_REF) sample("osc toggling again, tm_en low");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
