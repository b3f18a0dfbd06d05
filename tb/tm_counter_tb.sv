`timescale 1ps / 1ps

module tm_counter_tb;

    localparam int Bits = 7;
    localparam int Full = 127;
    localparam int WindowPs = 64000;
    localparam int GuardPs = 20;          // window edges kept this far from a pclk edge
    localparam int SclkHalfPs = 20000;

    logic pclk = 1'b0;
    logic tm_en = 1'b1;
    logic tm_rst_n = 1'b1;
    logic tm_window = 1'b0;
    logic tm_sclk = 1'b0;
    wire  tm_sdo;

    int   seed = 1;
    int   checks = 0;
    int   failures = 0;
    int   half_ps = 800;
    bit   pclk_on = 1'b0;
    int   edges = 0;
    int   frequencies[5] = '{530, 600, 625, 680, 720};  // pclk range in MHz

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

    // TESTER SEQUENCES
    task automatic pulse_reset();
        #(5000) tm_rst_n = 1'b0;
        #(5000) tm_rst_n = 1'b1;
        #(5000);
    endtask

    // Raise the window at a seeded phase of pclk. The phase is moved when the
    // falling edge would land within GuardPs of a pclk edge, so the expected
    // count never depends on a tie.
    task automatic count_window(input int length_ps);
        int period;
        int offset;
        int fall;
        period = 2 * half_ps;
        offset = $dist_uniform(seed, GuardPs, period - GuardPs);
        fall = (offset + length_ps) % period;
        for (int attempt = 0; attempt < 4 && (fall < GuardPs || fall > period - GuardPs); attempt++) begin
            offset = GuardPs + (offset + 3 * GuardPs) % (period - 2 * GuardPs);
            fall = (offset + length_ps) % period;
        end
        edges = 0;
        if (pclk_on)
            @(posedge pclk);
        #(offset) tm_window = 1'b1;
        #(length_ps) tm_window = 1'b0;
        #(8 * period);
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

    task automatic start_pclk(input int frequency_mhz);
        pclk_on = 1'b0;
        #(4000);
        half_ps = (500000 + frequency_mhz / 2) / frequency_mhz;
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

        // nominal window
        start_pclk(625);
        pulse_reset();
        count_window(WindowPs);
        read_count(value, pattern);
        check("count_64ns_625mhz", edges, value);
        check("count_64ns_is_40", 40, value);
        check_pattern("pattern_40", "0101000", pattern);

        // exact edge counts
        periods = 41;
        pulse_reset();
        count_window(periods * 2 * half_ps);
        read_count(value, pattern);
        check("count_41", 41, value);
        check("count_41_driven", expected_count(edges), value);
        check_pattern("pattern_41", "0101001", pattern);

        periods = 1;
        pulse_reset();
        count_window(periods * 2 * half_ps);
        read_count(value, pattern);
        check("count_1", expected_count(edges), value);

        periods = 127;
        pulse_reset();
        count_window(periods * 2 * half_ps);
        read_count(value, pattern);
        check("count_127", 127, value);
        check_pattern("pattern_127", "1111111", pattern);

        periods = 128;
        pulse_reset();
        count_window(periods * 2 * half_ps);
        read_count(value, pattern);
        check("saturate_128_driven", 128, edges);
        check("saturate_128", 127, value);

        periods = 200;
        pulse_reset();
        count_window(periods * 2 * half_ps);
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
        start_pclk(625);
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
            start_pclk(frequencies[f]);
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

        $display("summary checks %0d failures %0d", checks, failures);
        $finish(0);
    end

endmodule
