// model_tone_tb: sine tones through the real-number model, one after another.
// For each frequency in +freqs=FILE (Hz, one a line) the input is amp sin(2 pi f t); after
// +settle_us the output is correlated with the tone and its harmonics over a whole number of
// periods, at least +span_us long. Prints one line a tone:
//   tone <f_hz> <gain_db> <phase_deg> <thd_pct>
// then "tones = N". Plusargs: +params=FILE (read by the model), +code=N, +amp=V (peak,
// differential), +freqs=FILE, +settle_us, +span_us.

`timescale 1ps / 1fs

module model_tone_tb;

    localparam real PI = 3.141592653589793;
    localparam int HARMONICS = 9;

    real        vin, vout;
    real        vnode [1:5];
    logic [4:0] trim;
    logic       osc;

    solway_model dut (.vin(vin), .trim(trim), .tm_sw(1'b0), .tm_en(1'b0), .vout(vout), .vnode(vnode), .osc(osc));

    real freqs [$];
    real amp, settle, span, step;
    int  code, count;

    function automatic real plus_real(string name, real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    task automatic read_freqs();
        string path, line;
        int fd;
        real f;
        if (!$value$plusargs("freqs=%s", path))
            $fatal(1, "model_tone_tb: no +freqs=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_tone_tb: cannot open %s", path);
        while ($fgets(line, fd) > 0)
            if ($sscanf(line, "%f", f) == 1)
                freqs.push_back(f);
        $fclose(fd);
        if (freqs.size() == 0)
            $fatal(1, "model_tone_tb: no frequency in %s", path);
    endtask

    // One tone: settle, then correlate over whole periods. The tone's period is a whole number
    // of the model's steps and the bench samples between them, half a step after each update, so
    // the output's steps do not beat with the sampling (the printed frequency is the one run).
    task automatic tone(real f_asked);
        real f, t, re [1:HARMONICS], im [1:HARMONICS], mag [1:HARMONICS], harm, phase;
        int per_period, periods, settle_steps, samples, n;
        per_period = int'($floor(1.0 / (f_asked * step) + 0.5));
        f = 1.0 / (per_period * step);
        periods = int'($ceil(span * f));
        if (periods < 1) periods = 1;
        samples = periods * per_period;
        settle_steps = int'($ceil(settle / step));
        for (int h = 1; h <= HARMONICS; h++) begin
            re[h] = 0.0;
            im[h] = 0.0;
        end
        n = 0;
        for (int k = 0; k < settle_steps + samples; k++) begin
            t = n * step;
            vin = amp * $sin(2.0 * PI * f * t);
            if (k >= settle_steps)
                for (int h = 1; h <= HARMONICS; h++) begin
                    re[h] += vout * $cos(2.0 * PI * h * f * t);
                    im[h] += vout * $sin(2.0 * PI * h * f * t);
                end
            n++;
            #(step * 1e12);
        end
        for (int h = 1; h <= HARMONICS; h++)
            mag[h] = 2.0 * $sqrt(re[h] * re[h] + im[h] * im[h]) / samples;
        harm = 0.0;
        for (int h = 2; h <= HARMONICS; h++)
            harm += mag[h] * mag[h];
        phase = 180.0 / PI * $atan2(re[1], im[1]);
        $display("tone %.9e %.6f %.4f %.6e", f, 20.0 * $log10(mag[1] / amp), phase, 100.0 * $sqrt(harm) / mag[1]);
    endtask

    initial begin
        vin = 0.0;
        if (!$value$plusargs("code=%d", code))
            $fatal(1, "model_tone_tb: no +code=N");
        if (code < 0 || code > 31)
            $fatal(1, "model_tone_tb: code %0d outside 0..31", code);
        trim   = code[4:0];
        amp    = plus_real("amp", 0.01);
        settle = plus_real("settle_us", 2.0) * 1e-6;
        span   = plus_real("span_us", 1.0) * 1e-6;
        read_freqs();
        // half a model step after its first update
        #1;
        step = dut.step_s;
        #(0.5 * step * 1e12);
        count = 0;
        foreach (freqs[k]) begin
            tone(freqs[k]);
            count++;
        end
        $display("tones = %0d", count);
        $finish;
    end

endmodule
