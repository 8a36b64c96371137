// model_count_tb: the counter's code against the model's oscillation over the trim range.
// For each code from +first to +last, tm_en rises, the model's comparator clocks
// rtl/tm_counter.sv, and once valid rises the bench prints
//   count <trim code> <counter code> <f_osc MHz over the counting window>
// then "counts = N". Plusargs: +params=FILE (read by the model), +first, +last.

`timescale 1ps / 1fs

module model_count_tb;

    localparam real T_REF_PS  = 125000.0;
    localparam real OPEN_US   = 20.25;
    localparam real WINDOW_US = 32.0;

    logic        clk_ref = 1'b0, rst_n = 1'b0, tm_en = 1'b0;
    logic [4:0]  trim;
    logic [11:0] code;
    logic        valid, tm_sw, osc;
    real         vin = 0.0, vout;
    real         node [1:5];

    solway_model dut (.vin(vin), .trim(trim), .tm_sw(tm_sw), .tm_en(tm_en), .vout(vout), .vnode(node), .osc(osc));
    tm_counter counter (.clk_ref(clk_ref), .rst_n(rst_n), .tm_en(tm_en), .osc(osc),
                        .code(code), .valid(valid), .tm_sw(tm_sw));

    always #(T_REF_PS / 2) clk_ref = ~clk_ref;

    real t_en, first_edge, last_edge;
    int  edges;
    always @(posedge osc)
        if (tm_en && $realtime >= t_en + OPEN_US * 1e6 && $realtime < t_en + (OPEN_US + WINDOW_US) * 1e6) begin
            if (edges == 0)
                first_edge = $realtime;
            last_edge = $realtime;
            edges++;
        end

    int first, last, counts;

    initial begin
        if (!$value$plusargs("first=%d", first)) first = 0;
        if (!$value$plusargs("last=%d", last)) last = 31;
        if (first < 0 || last > 31 || first > last)
            $fatal(1, "model_count_tb: codes %0d to %0d outside 0..31", first, last);
        #(1e6);
        rst_n = 1'b1;
        counts = 0;
        for (int c = first; c <= last; c++) begin
            trim = c[4:0];
            edges = 0;
            #(1e6);
            tm_en = 1'b1;
            t_en = $realtime;
            while (!valid && $realtime < t_en + 60e6)
                #(T_REF_PS);
            if (!valid)
                $fatal(1, "model_count_tb: valid never rose at code %0d", c);
            $display("count %0d %0d %.6f", c, code,
                     edges < 2 ? 0.0 : (edges - 1) / (last_edge - first_edge) * 1e6);
            counts++;
            tm_en = 1'b0;
            #(1e6);
        end
        $display("counts = %0d", counts);
        $finish;
    end

endmodule
