// solway_model: real-number model of the SOLWAY-LADDER filter and its test path.
//
// States are the differential voltages of the five integrator nodes and of the buffered
// output. Every transconductor drives its output node with
//     i = G (u + vos - tau du/dt) - g3 u^3
// where u is its differential input: G and tau (the first-order excess phase) come from its
// short-circuit transadmittance at the reference frequency, vos is its input offset and g3 its
// third-order term. Each node k then obeys
//     C_k dV_k/dt = sum of the currents into it - g_k V_k
// with C_k and g_k the node's capacitance and conductance (MIMs, wires, the transconductors'
// ports and the other blocks on it). The tau terms make the node equations implicit, so each
// step solves the 5 x 5 system M dV/dt = F(V) for dV/dt.
//
// Every figure is read from the parameter file, lines "name value", named by the plusarg
// +PARAMS_ARG=FILE (+params=FILE by default). The resonator of test mode starts from a kick of
// start_mv on n1 when tm_en rises, where the circuit starts from its own noise.

`timescale 1ps / 1fs

module solway_model #(
    parameter string PARAMS_ARG = "params"
) (
    input  real        vin,     // differential input, V
    input  logic [4:0] trim,    // trim code, trim[4] most significant
    input  logic       tm_sw,   // test switches: vcm on G_in, G_s and G32
    input  logic       tm_en,   // neg_gm on
    output real        vout,    // differential output into the 2 pF loads, V
    output real        vnode [1:5],
    output logic       osc      // comparator output
);

    real p [string];

    // ---------------- parameters ----------------
    function automatic void read_params();
        string path, line, name;
        int fd, n;
        real value;
        if (!$value$plusargs({PARAMS_ARG, "=%s"}, path))
            $fatal(1, "solway_model: no +%s=FILE", PARAMS_ARG);
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "solway_model: cannot open %s", path);
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            n = $sscanf(line, "%s %f", name, value);
            if (n != 2)
                $fatal(1, "solway_model: unreadable line in %s: %s", path, line);
            p[name] = value;
        end
        $fclose(fd);
    endfunction

    function automatic real need(string name);
        if (!p.exists(name))
            $fatal(1, "solway_model: the parameter file has no %s", name);
        return p[name];
    endfunction

    real step_s;
    real g_cell, tau_cell, g3_cell, vos_cell, g_mux, tau_mux;
    real c_node [1:5], g_node [1:5];
    real c_test_1, g_test_1;
    real a_buf, tau_buf;
    real neg_v [$], neg_i [$];
    real hyst, cmp_offset, start_kick;
    real k_code [0:31];
    int  code_ref;

    initial begin
        read_params();
        step_s     = need("step_ps") * 1e-12;
        g_cell     = need("g_us") * 1e-6;
        tau_cell   = need("tau_ns") * 1e-9;
        g3_cell    = need("g3_ua_v3") * 1e-6;
        vos_cell   = need("vos_mv") * 1e-3;
        g_mux      = need("g_mux_us") * 1e-6;
        tau_mux    = need("tau_mux_ns") * 1e-9;
        for (int k = 1; k <= 5; k++) begin
            c_node[k] = need($sformatf("node%0d_c_ff", k)) * 1e-15;
            g_node[k] = need($sformatf("node%0d_g_us", k)) * 1e-6;
        end
        c_test_1   = need("node1_test_c_ff") * 1e-15;
        g_test_1   = need("node1_test_g_us") * 1e-6;
        a_buf      = need("a_buf");
        tau_buf    = 1.0 / (2.0 * 3.141592653589793 * need("f_buf_mhz") * 1e6);
        for (int n = 0; n < int'(need("neg_points")); n++) begin
            neg_v.push_back(need($sformatf("neg_v%0d_mv", n)) * 1e-3);
            neg_i.push_back(need($sformatf("neg_i%0d_ua", n)) * 1e-6);
        end
        if (neg_v.size() < 2)
            $fatal(1, "solway_model: neg_gm's table needs two points or more");
        hyst       = need("hyst_mv") * 1e-3;
        cmp_offset = need("cmp_offset_mv") * 1e-3;
        start_kick = need("start_mv") * 1e-3;
        code_ref   = int'(need("code_ref"));
        for (int c = 0; c < 32; c++)
            k_code[c] = need($sformatf("k%0d", c));
    end

    // ---------------- the equations ----------------
    // G at a code: the servo sets G in proportion to k(code)
    function automatic real g_at(real g_ref);
        return g_ref * k_code[trim] / k_code[code_ref];
    endfunction

    // neg_gm's current into n1 against n1's voltage: its measured table, linear between points
    // and beyond its ends
    function automatic real neg_gm(real u);
        int n;
        n = 0;
        while (n < neg_v.size() - 2 && u > neg_v[n + 1])
            n++;
        return neg_i[n] + (u - neg_v[n]) * (neg_i[n + 1] - neg_i[n]) / (neg_v[n + 1] - neg_v[n]);
    endfunction

    function automatic real gm_out(real g, real u);
        return g * (u + vos_cell) - g3_cell * u * u * u;
    endfunction

    // dV/dt of the five nodes, from M dV/dt = F(V)
    function automatic void derivs(input real v [1:5], input real u_in, input real du_in,
                                   output real dv [1:5]);
        real g, gm, m [1:5][1:5], f [1:5], us, u32, mux;
        g   = g_at(g_cell);
        gm  = g_at(g_mux);
        mux = tm_sw ? 0.0 : 1.0;
        us  = mux * v[1];
        u32 = mux * v[3];
        for (int r = 1; r <= 5; r++)
            for (int c = 1; c <= 5; c++)
                m[r][c] = (r == c) ? c_node[r] : 0.0;
        if (tm_sw)
            m[1][1] = c_test_1;

        // node 1: G_in (+), G_s (-, self), G21 (-)
        f[1] = mux * gm_out(gm, u_in) - gm * mux * tau_mux * du_in
             - gm_out(gm, us) - gm_out(g, v[2]) - (tm_sw ? g_test_1 : g_node[1]) * v[1];
        m[1][1] += -gm * tau_mux * mux;
        m[1][2] += -g * tau_cell;
        if (tm_en)
            f[1] += neg_gm(v[1]);
        // node 2: G12 (+), G32 (-)
        f[2] = gm_out(g, v[1]) - gm_out(gm, u32) - g_node[2] * v[2];
        m[2][1] += g * tau_cell;
        m[2][3] += -gm * tau_mux * mux;
        // node 3: G23 (+), G43 (-)
        f[3] = gm_out(g, v[2]) - gm_out(g, v[4]) - g_node[3] * v[3];
        m[3][2] += g * tau_cell;
        m[3][4] += -g * tau_cell;
        // node 4: G34 (+), G54 (-)
        f[4] = gm_out(g, v[3]) - gm_out(g, v[5]) - g_node[4] * v[4];
        m[4][3] += g * tau_cell;
        m[4][5] += -g * tau_cell;
        // node 5: G45 (+), G_L (-, self)
        f[5] = gm_out(g, v[4]) - gm_out(g, v[5]) - g_node[5] * v[5];
        m[5][4] += g * tau_cell;
        m[5][5] += -g * tau_cell;

        linear_solve(m, f, dv);
    endfunction

    // Gaussian elimination with partial pivoting
    function automatic void linear_solve(input real a [1:5][1:5], input real b [1:5], output real x [1:5]);
        real factor, t;
        int best;
        for (int c = 1; c <= 5; c++) begin
            best = c;
            for (int r = c + 1; r <= 5; r++)
                if ((a[r][c] < 0 ? -a[r][c] : a[r][c]) > (a[best][c] < 0 ? -a[best][c] : a[best][c]))
                    best = r;
            if (best != c) begin
                for (int k = 1; k <= 5; k++) begin
                    t = a[c][k]; a[c][k] = a[best][k]; a[best][k] = t;
                end
                t = b[c]; b[c] = b[best]; b[best] = t;
            end
            for (int r = c + 1; r <= 5; r++) begin
                factor = a[r][c] / a[c][c];
                for (int k = c; k <= 5; k++)
                    a[r][k] -= factor * a[c][k];
                b[r] -= factor * b[c];
            end
        end
        for (int r = 5; r >= 1; r--) begin
            t = b[r];
            for (int k = r + 1; k <= 5; k++)
                t -= a[r][k] * x[k];
            x[r] = t / a[r][r];
        end
    endfunction

    // ---------------- integration: fourth-order Runge-Kutta, input held over a step ----------------
    real v [1:5], vb, vin_last;
    logic tm_en_last;
    real k1 [1:5], k2 [1:5], k3 [1:5], k4 [1:5], vt [1:5];

    initial begin
        for (int k = 1; k <= 5; k++)
            v[k] = 0.0;
        vb = 0.0;
        vin_last = 0.0;
        tm_en_last = 1'b0;
        osc = 1'b0;
        #1;
        forever begin
            real u_in, du_in, h, v5_mid;
            h     = step_s;
            u_in  = vin;
            du_in = (vin - vin_last) / h;
            vin_last = vin;
            if (tm_en && !tm_en_last)
                v[1] += start_kick;
            tm_en_last = tm_en;

            derivs(v, u_in, du_in, k1);
            for (int k = 1; k <= 5; k++) vt[k] = v[k] + 0.5 * h * k1[k];
            derivs(vt, u_in, du_in, k2);
            for (int k = 1; k <= 5; k++) vt[k] = v[k] + 0.5 * h * k2[k];
            derivs(vt, u_in, du_in, k3);
            for (int k = 1; k <= 5; k++) vt[k] = v[k] + h * k3[k];
            derivs(vt, u_in, du_in, k4);

            // output buffer: gain a_buf with one pole, exact over the step for n5 at its midpoint
            v5_mid = v[5] + 0.5 * h * k2[5];
            vb = a_buf * v5_mid + (vb - a_buf * v5_mid) * $exp(-h / tau_buf);
            for (int k = 1; k <= 5; k++)
                v[k] += h / 6.0 * (k1[k] + 2.0 * k2[k] + 2.0 * k3[k] + k4[k]);

            // comparator on n1, hysteresis hyst about its offset
            if (v[1] > cmp_offset + 0.5 * hyst)
                osc = 1'b1;
            else if (v[1] < cmp_offset - 0.5 * hyst)
                osc = 1'b0;

            vout = vb;
            vnode = v;
            #(h * 1e12);
        end
    end

endmodule
