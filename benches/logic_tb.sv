// logic_tb: self-checking bench of the test-mode counter around the real-number model.
// The model's comparator clocks rtl/tm_counter.sv, and the counter's tm_sw closes the model's
// test switches, as in the filter. A second model instance reads a parameter file whose neg_gm
// gives no current (+dead_params), so its resonator never starts. Each check prints one line;
// the last line is "failures = N".

`timescale 1ps / 1fs

module logic_tb;

    localparam real T_REF_PS  = 125000.0;     // 8 MHz reference
    localparam real T_FAST_PS = 5000.0;       // 200 MHz, far above the counter's 4095 / 32 us
    localparam real WINDOW_US = 32.0;         // 256 reference cycles
    localparam real OPEN_US   = 20.25;        // window from tm_en: 2 synchroniser + 160 cycles
    localparam real VALID_US  = 53.25;        // valid from tm_en: 2 + 424 cycles
    localparam real DONE_US   = 60.0;

    logic        clk_ref = 1'b0, fast = 1'b0;
    logic        rst_n, tm_en;
    logic [4:0]  trim;
    logic [11:0] code;
    logic        valid, tm_sw, osc, osc_live, osc_dead;
    real         vin = 0.0, vout_live, vout_dead;
    real         node_live [1:5], node_dead [1:5];

    // where the counter's osc comes from
    localparam int LIVE = 0, DEAD = 1, FAST = 2;
    int source = LIVE;
    assign osc = (source == LIVE) ? osc_live : (source == DEAD) ? osc_dead : fast;

    solway_model #(.PARAMS_ARG("params")) live (
        .vin(vin), .trim(trim), .tm_sw(tm_sw), .tm_en(tm_en && source == LIVE),
        .vout(vout_live), .vnode(node_live), .osc(osc_live));
    solway_model #(.PARAMS_ARG("dead_params")) dead (
        .vin(vin), .trim(trim), .tm_sw(tm_sw), .tm_en(tm_en && source == DEAD),
        .vout(vout_dead), .vnode(node_dead), .osc(osc_dead));

    tm_counter counter (.clk_ref(clk_ref), .rst_n(rst_n), .tm_en(tm_en), .osc(osc),
                        .code(code), .valid(valid), .tm_sw(tm_sw));

    always #(T_REF_PS / 2) clk_ref = ~clk_ref;
    always #(T_FAST_PS / 2) fast = ~fast;

    // osc frequency over the counting window, from its own rising edges
    real t_en, first_edge, last_edge;
    int  edges;
    always @(posedge osc) begin
        real t;
        t = $realtime;
        if (tm_en && t >= t_en + OPEN_US * 1e6 && t < t_en + (OPEN_US + WINDOW_US) * 1e6) begin
            if (edges == 0)
                first_edge = t;
            last_edge = t;
            edges++;
        end
    end

    function automatic real f_osc_mhz();
        if (edges < 2)
            return 0.0;
        return (edges - 1) / (last_edge - first_edge) * 1e6;
    endfunction

    int checks = 0, failures = 0;

    task automatic check(string name, bit ok, string detail);
        checks++;
        if (!ok)
            failures++;
        $display("check %s: %s%s", name, detail, ok ? "" : "  << FAILED");
    endtask

    function automatic bit known(logic [13:0] bits);
        return !$isunknown(bits);
    endfunction

    // one measurement from tm_en rising: valid low through the wait and window, high after,
    // code against the expected count
    task automatic measure(string name, int code_in, int from, output int got, output real f_mhz);
        bit early;
        trim = code_in[4:0];
        source = from;
        edges = 0;
        #(1e6);
        tm_en = 1'b1;
        t_en = $realtime;
        early = 1'b0;
        while ($realtime < t_en + (VALID_US - 0.5) * 1e6) begin
            #(T_REF_PS);
            if (valid)
                early = 1'b1;
        end
        check({name, ": valid low until the count ends"}, !early, early ? "valid rose early" : "low");
        while (!valid && $realtime < t_en + DONE_US * 1e6)
            #(T_REF_PS);
        got = int'(code);
        f_mhz = f_osc_mhz();
        check({name, ": valid rises"}, valid === 1'b1 && known({code, valid, tm_sw}),
              $sformatf("valid %b after %.2f us", valid, ($realtime - t_en) * 1e-6));
    endtask

    // tm_en falls: valid and code clear
    task automatic stop(string name);
        tm_en = 1'b0;
        #(1e6);
        check({name, ": cleared while tm_en is low"}, valid === 1'b0 && code === 12'd0 && tm_sw === 1'b0,
              $sformatf("valid %b, code %0d, tm_sw %b", valid, code, tm_sw));
    endtask

    task automatic against_f(string name, int got, real f_mhz);
        real expected;
        expected = WINDOW_US * f_mhz;
        check({name, ": code = 32 x f_osc +- 1"}, f_mhz > 1.0 && got - expected <= 1.0 && expected - got <= 1.0,
              $sformatf("code %0d, 32 x %.4f MHz = %.2f", got, f_mhz, expected));
    endtask

    int  got, first;
    real f;

    initial begin
        tm_en = 1'b0;
        trim = 5'd16;
        rst_n = 1'b0;
        #(2e6);
        check("reset: outputs known and low", known({code, valid, tm_sw}) && {code, valid, tm_sw} == 14'd0,
              $sformatf("code %0d, valid %b, tm_sw %b", code, valid, tm_sw));
        rst_n = 1'b1;

        // cutoffs across the trim range, one after another
        for (int k = 0; k < 5; k++) begin
            int c;
            c = (k == 4) ? 31 : 8 * k;
            measure($sformatf("code %0d", c), c, LIVE, got, f);
            against_f($sformatf("code %0d", c), got, f);
            if (k == 1)
                first = got;
            if (k == 3)
                check("second measurement: its own code", got != first && got > first,
                      $sformatf("%0d at code 24 after %0d at code 8", got, first));
            stop($sformatf("code %0d", c));
        end

        // a dead oscillator after a live one: code 0, valid
        measure("live before dead", 16, LIVE, got, f);
        against_f("live before dead", got, f);
        stop("live before dead");
        measure("dead oscillator", 16, DEAD, got, f);
        check("dead oscillator: code 0", got == 0, $sformatf("code %0d, %0d osc edges in the window", got, edges));
        stop("dead oscillator");

        // saturation
        measure("saturation", 16, FAST, got, f);
        check("saturation: code 4095", got == 4095, $sformatf("code %0d at %.1f MHz", got, f));
        stop("saturation");

        // a reset in the middle of the window; tm_en stays high, so a whole measurement follows
        trim = 5'd16;
        source = LIVE;
        edges = 0;
        tm_en = 1'b1;
        t_en = $realtime;
        #((OPEN_US + 0.5 * WINDOW_US) * 1e6);
        rst_n = 1'b0;
        #(1e6);
        check("reset in the window: outputs cleared", {code, valid, tm_sw} === 14'd0,
              $sformatf("code %0d, valid %b, tm_sw %b", code, valid, tm_sw));
        rst_n = 1'b1;
        edges = 0;
        t_en = $realtime;
        while (!valid && $realtime < t_en + DONE_US * 1e6)
            #(T_REF_PS);
        got = int'(code);
        check("reset in the window: a whole measurement follows", valid === 1'b1 && $realtime > t_en + (VALID_US - 0.5) * 1e6,
              $sformatf("valid %b after %.2f us", valid, ($realtime - t_en) * 1e-6));
        against_f("reset in the window", got, f_osc_mhz());
        stop("reset in the window");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
