`timescale 1ps / 1fs

module tm_counter_tb;

    localparam int  Bits = 7;
    localparam int  Full = 127;
    localparam real WindowPs = 64000.0;
    localparam real LongWindowPs = 256000.0;
    localparam real GuardPs = 20.0;       // window and reset edges kept this far from a pclk edge
    localparam real SclkHalfPs = 20000.0;

    logic pclk = 1'b0;
    logic tm_en = 1'b1;
    logic tm_rst_n = 1'b1;
    logic tm_window = 1'b0;
    logic tm_sclk = 1'b0;
    wire  tm_sdo;

    int   seed = 1;
    int   checks = 0;
    int   failures = 0;
    real  half_ps = 800.0;
    bit   pclk_on = 1'b0;
    int   edges = 0;
    int   frequencies[5] = '{530, 600, 625, 680, 720};  // pclk range in MHz
    int   trials = 0;                     // windows per model frequency

    string point_names[$];                // model points, tank frequency in Hz
    real   point_hz[$];

    tm_counter dut (
        .pclk      (pclk),
        .tm_en     (tm_en),
        .tm_rst_n  (tm_rst_n),
        .tm_window (tm_window),
        .tm_sclk   (tm_sclk),
        .tm_sdo    (tm_sdo)
    );

    // PCLK SOURCE
    initial forever begin
        wait (pclk_on);
        #(half_ps) pclk = 1'b1;
        #(half_ps) pclk = 1'b0;
    end

    // EDGES DRIVEN IN THE WINDOW
    always @(posedge pclk)
        if (tm_window === 1'b1)
            edges++;

    // CHECKS
    task automatic record(input string name, input string reference, input string got, input bit pass);
        string verdict;
        verdict = pass ? "ok" : "FAIL";
        checks++;
        if (!pass)
            failures++;
        $display("check %s %s read %s %s", name, reference, got, verdict);
    endtask

    task automatic check(input string name, input int expected, input int got);
        record(name, $sformatf("expected %0d", expected), $sformatf("%0d", got), got == expected);
    endtask

    task automatic check_pattern(input string name, input string expected, input string got);
        record(name, {"expected ", expected}, got, got == expected);
    endtask

    task automatic check_near(input string name, input real ideal, input int got);
        record(name, $sformatf("ideal %0.3f", ideal), $sformatf("%0d", got), got - ideal < 1.0 && got - ideal > -1.0);
    endtask

    task automatic check_within_one(input string name, input int ideal, input int got);
        record(name, $sformatf("ideal %0d", ideal), $sformatf("%0d", got), got - ideal <= 1 && got - ideal >= -1);
    endtask

    // MODEL FREQUENCIES
    task automatic read_points();
        string path;
        string name;
        real   hz;
        int    file;
        int    expected;
        if (!$value$plusargs("points=%s", path) || !$value$plusargs("point_count=%d", expected)
                || !$value$plusargs("trials=%d", trials)) begin
            $display("error: +points, +point_count and +trials are needed");
            $finish(0);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: can't open %s", path);
            $finish(0);
        end
        while ($fscanf(file, "%s %f", name, hz) == 2) begin
            point_names.push_back(name);
            point_hz.push_back(hz);
        end
        $fclose(file);
        check("model_points", expected, point_names.size());
    endtask

    // TESTER SEQUENCES
    task automatic pulse_reset();
        #(5000) tm_rst_n = 1'b0;
        #(5000) tm_rst_n = 1'b1;
        #(5000);
    endtask

    function automatic real wrap(input real time_ps, input real period);
        return time_ps - period * $floor(time_ps / period);
    endfunction

    function automatic real random_phase(input real period);
        return GuardPs + (period - 2.0 * GuardPs) * $dist_uniform(seed, 0, 9999) / 10000.0;
    endfunction

    // Raise the window at a seeded phase of pclk. The phase is moved when the
    // falling edge would land within GuardPs of a pclk edge, so the expected
    // count never depends on a tie.
    task automatic count_window(input real length_ps);
        real period;
        real offset;
        real fall;
        period = 2.0 * half_ps;
        offset = random_phase(period);
        fall = wrap(offset + length_ps, period);
        for (int attempt = 0; attempt < 4 && (fall < GuardPs || fall > period - GuardPs); attempt++) begin
            offset = GuardPs + wrap(offset + 3.0 * GuardPs, period - 2.0 * GuardPs);
            fall = wrap(offset + length_ps, period);
        end
        edges = 0;
        if (pclk_on)
            @(posedge pclk);
        #(offset) tm_window = 1'b1;
        #(length_ps) tm_window = 1'b0;
        #(8.0 * period);
    endtask

    // Pulse tm_rst_n about a quarter into a 64 ns window. The release and the
    // window's fall each sit at a seeded phase of pclk, and edges counts from
    // the release on.
    task automatic reset_mid_window();
        real period;
        period = 2.0 * half_ps;
        @(posedge pclk);
        #(random_phase(period)) tm_window = 1'b1;
        #(14000.0) tm_rst_n = 1'b0;
        #(2000.0);
        @(posedge pclk);
        #(random_phase(period)) tm_rst_n = 1'b1;
        edges = 0;
        #(42000.0);
        @(posedge pclk);
        #(random_phase(period)) tm_window = 1'b0;
        #(8.0 * period);
    endtask

    // The first rising tm_sclk edge loads the count and the tester samples on
    // every falling edge, MSB first.
    task automatic read_count(output int value, output string pattern);
        bit resolved;
        value = 0;
        pattern = "";
        resolved = 1'b1;
        for (int i = 0; i < Bits; i++) begin
            #(SclkHalfPs) tm_sclk = 1'b1;
            #(SclkHalfPs) tm_sclk = 1'b0;
            if (tm_sdo === 1'b1) begin
                value = 2 * value + 1;
                pattern = {pattern, "1"};
            end else if (tm_sdo === 1'b0) begin
                value = 2 * value;
                pattern = {pattern, "0"};
            end else begin
                resolved = 1'b0;
                pattern = {pattern, "x"};
            end
        end
        if (!resolved)
            value = -1;
        #(SclkHalfPs);
    endtask

    // Round the half period to the 1 fs precision, so the phase arithmetic
    // sees the same edges as the simulator.
    task automatic start_pclk(input real frequency_hz);
        pclk_on = 1'b0;
        #(4000);
        half_ps = $floor(0.5e15 / frequency_hz + 0.5) / 1000.0;
        pclk_on = 1'b1;
        #(4000);
    endtask

    function automatic int expected_count(input int driven);
        return driven > Full ? Full : driven;
    endfunction

    // CASES
    initial begin
        int    value;
        string pattern;
        int    periods;
        int    lowest;
        int    highest;

        read_points();

        // nominal window
        start_pclk(625.0e6);
        pulse_reset();
        count_window(WindowPs);
        read_count(value, pattern);
        check("count_64ns_625mhz", edges, value);
        check("count_64ns_is_40", 40, value);
        check_pattern("pattern_40", "0101000", pattern);

        // exact edge counts
        periods = 41;
        pulse_reset();
        count_window(periods * 2.0 * half_ps);
        read_count(value, pattern);
        check("count_41", 41, value);
        check("count_41_driven", expected_count(edges), value);
        check_pattern("pattern_41", "0101001", pattern);

        periods = 1;
        pulse_reset();
        count_window(periods * 2.0 * half_ps);
        read_count(value, pattern);
        check("count_1", expected_count(edges), value);

        periods = 127;
        pulse_reset();
        count_window(periods * 2.0 * half_ps);
        read_count(value, pattern);
        check("count_127", 127, value);
        check_pattern("pattern_127", "1111111", pattern);

        periods = 128;
        pulse_reset();
        count_window(periods * 2.0 * half_ps);
        read_count(value, pattern);
        check("saturate_128_driven", 128, edges);
        check("saturate_128", 127, value);

        periods = 200;
        pulse_reset();
        count_window(periods * 2.0 * half_ps);
        read_count(value, pattern);
        check("saturate_200", 127, value);

        // no window
        pulse_reset();
        #(WindowPs);
        read_count(value, pattern);
        check("count_0_no_window", 0, value);

        // counter not enabled
        tm_en = 1'b0;
        pulse_reset();
        count_window(WindowPs);
        read_count(value, pattern);
        check("count_0_tm_en_low", 0, value);
        tm_en = 1'b1;

        // stopped pclk after a good count
        pulse_reset();
        count_window(WindowPs);
        read_count(value, pattern);
        check("count_before_stop", 40, value);
        pulse_reset();
        pclk_on = 1'b0;
        #(4000);
        count_window(WindowPs);
        read_count(value, pattern);
        check("count_0_pclk_stopped", 0, value);
        check("edges_pclk_stopped", 0, edges);

        // pclk stopped before the reset, as with a dead core
        start_pclk(625.0e6);
        pulse_reset();
        count_window(WindowPs);
        check("edges_before_dead_core", 40, edges);
        pclk_on = 1'b0;
        #(4000);
        pulse_reset();
        count_window(WindowPs);
        read_count(value, pattern);
        check("count_0_stopped_then_reset", 0, value);

        // pclk range with seeded phases
        foreach (frequencies[f]) begin
            start_pclk(frequencies[f] * 1.0e6);
            for (int trial = 0; trial < 4; trial++) begin
                pulse_reset();
                count_window(WindowPs);
                read_count(value, pattern);
                check($sformatf("count_%0dmhz_trial%0d", frequencies[f], trial),
                      expected_count(edges), value);
                check_near($sformatf("near_%0dmhz_trial%0d", frequencies[f], trial),
                           WindowPs / (2.0 * half_ps), value);
            end
        end

        // model frequencies, pclk at f / 16
        lowest = 0;
        highest = 0;
        foreach (point_hz[p]) begin
            if (point_hz[p] < point_hz[lowest])
                lowest = p;
            if (point_hz[p] > point_hz[highest])
                highest = p;
            start_pclk(point_hz[p] / 16.0);
            for (int trial = 0; trial < trials; trial++) begin
                pulse_reset();
                count_window(WindowPs);
                read_count(value, pattern);
                check($sformatf("count_%s_trial%0d", point_names[p], trial), expected_count(edges), value);
                check_near($sformatf("near_%s_trial%0d", point_names[p], trial),
                           WindowPs * point_hz[p] / 16.0e12, value);
            end
            pulse_reset();
            reset_mid_window();
            read_count(value, pattern);
            check_within_one($sformatf("reset_mid_%s", point_names[p]), edges, value);
        end

        // saturation and a held reset at the model's extremes
        if (point_hz.size() > 0) begin
            start_pclk(point_hz[lowest] / 16.0);
            pulse_reset();
            count_window(LongWindowPs);
            read_count(value, pattern);
            check_near("saturate_256ns_lowest_edges", LongWindowPs / (2.0 * half_ps), edges);
            check("saturate_256ns_lowest", 127, value);

            start_pclk(point_hz[highest] / 16.0);
            pulse_reset();
            count_window(LongWindowPs);
            read_count(value, pattern);
            check_near("saturate_256ns_highest_edges", LongWindowPs / (2.0 * half_ps), edges);
            check("saturate_256ns_highest", 127, value);

            #(5000) tm_rst_n = 1'b0;
            count_window(WindowPs);
            #(5000) tm_rst_n = 1'b1;
            #(5000);
            read_count(value, pattern);
            check("count_0_reset_held", 0, value);
        end

        $display("summary checks %0d failures %0d", checks, failures);
        $finish(0);
    end

endmodule
