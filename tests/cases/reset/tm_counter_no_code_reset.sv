// DELIBERATE TEST BUG (tests/test_reset_test.py): a copy of rtl/tm_counter.sv whose code register
// lacks its asynchronous reset: code is unknown during reset (the first clk_ref edge after the
// release clears it, as en_s2 is low). Never synthesised.
// tm_counter: test-mode frequency counter of SOLWAY-LADDER (R8).
//
// The comparator's output osc (the n1-n2 resonator at f0 = fc, ~4.3 MHz) is counted over a
// window of 256 cycles of the 8 MHz reference clk_ref, so that code = 32 x f_osc[MHz]
// (~138 at fc = 4.3 MHz, one count = 0.7%).
//
// osc is faster than clk_ref/2, so sampling it with clk_ref would count the alias: the
// counter is clocked by osc itself, and only the window crosses into the osc domain.
//
// Sequence, all counted in clk_ref cycles from tm_en rising (after its synchroniser):
//   0 .. 159    wait: the resonator starts and settles (160 cycles = 20 us)
//   150         arm: the osc-domain reset is released (it was held since tm_en was low,
//               which cleared the count asynchronously: a dead oscillator reads 0)
//   160 .. 415  window high, 256 cycles; it reaches the osc domain through a two-flop
//               synchroniser clocked by osc, so both of its edges are delayed alike
//   416 .. 423  settle: 8 cycles (1 us), long after the osc counter has stopped
//   424         code <= osc count (12 bits, saturating at 4095), valid <= 1
// valid always rises, whether osc toggled or not. Whenever tm_en is low, valid, code, the
// window synchroniser and the osc counter are cleared, so each measurement starts on tm_en
// rising and a second measurement never shows the first one's code.
// tm_sw follows tm_en through the same two-flop synchroniser and switches the muxes.
// Every flop has an asynchronous reset (rst_n, active low).

module tm_counter (
    input  logic        clk_ref,   // 8 MHz reference
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        tm_en,     // test enable (asynchronous to clk_ref)
    input  logic        osc,       // comparator output, the resonator's square wave
    output logic [11:0] code,      // osc cycles in 256 clk_ref cycles, saturating at 4095
    output logic        valid,     // code is the result of this measurement
    output logic        tm_sw      // test-mode switch control (tm_en, synchronised)
);

    localparam int unsigned T_ARM    = 150;            // release the osc-domain reset
    localparam int unsigned T_WIN    = 160;            // window opens (after a 160-cycle wait)
    localparam int unsigned N_WIN    = 256;            // window length, clk_ref cycles
    localparam int unsigned N_SETTLE = 8;              // settle before the latch
    localparam int unsigned T_CLOSE  = T_WIN + N_WIN;  // 416: window closes
    localparam int unsigned T_LATCH  = T_CLOSE + N_SETTLE;  // 424: code latched, valid
    localparam int unsigned T_BITS   = 9;               // 0 .. 424 fits in 9 bits

    // ---------------- clk_ref domain ----------------
    logic               en_s1, en_s2;   // tm_en synchroniser
    logic [T_BITS-1:0]  t;              // clk_ref cycles since tm_en rose (stops at T_LATCH)
    logic               arm;            // osc-domain reset released
    logic               win;            // counting window
    // ---------------- osc domain (declared here, used below) ----------------
    logic               osc_rst_n;      // osc-domain reset
    logic               w_s1, w_s2;     // window synchroniser
    logic [11:0]        osc_cnt;        // osc cycles in the window

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            en_s1 <= 1'b0;
            en_s2 <= 1'b0;
        end else begin
            en_s1 <= tm_en;
            en_s2 <= en_s1;
        end
    end

    assign tm_sw = en_s2;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            t     <= '0;
            arm   <= 1'b0;
            win   <= 1'b0;
            valid <= 1'b0;
        end else if (!en_s2) begin
            // test mode off: clear everything; the next tm_en rising starts afresh
            t     <= '0;
            arm   <= 1'b0;
            win   <= 1'b0;
            valid <= 1'b0;
            code  <= '0;
        end else begin
            if (t != T_BITS'(T_LATCH))
                t <= t + 1'b1;
            arm <= (t >= T_BITS'(T_ARM - 1));
            win <= (t >= T_BITS'(T_WIN - 1)) && (t < T_BITS'(T_CLOSE - 1));
            if (t == T_BITS'(T_LATCH - 1)) begin
                code  <= osc_cnt;
                valid <= 1'b1;
            end
        end
    end

    // ---------------- osc domain ----------------
    // Reset: the chip reset, or arm low (tm_en low, or the first 150 cycles of the wait).
    // arm is a flop output, so the reset is glitch-free; it is released with the window
    // still low, so the counter's first edges after the release hold it at zero.
    assign osc_rst_n = rst_n & arm;

    always_ff @(posedge osc or negedge osc_rst_n) begin
        if (!osc_rst_n) begin
            w_s1    <= 1'b0;
            w_s2    <= 1'b0;
            osc_cnt <= '0;
        end else begin
            w_s1 <= win;
            w_s2 <= w_s1;
            if (w_s2 && (osc_cnt != 12'hFFF))
                osc_cnt <= osc_cnt + 1'b1;
        end
    end

endmodule
