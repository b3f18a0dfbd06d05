`timescale 1ps / 1ps

module tm_counter_reset_tb;

    localparam int HalfPs = 800;
    localparam int SclkHalfPs = 20000;

    logic pclk = 1'b0;
    logic tm_en = 1'b1;
    logic tm_rst_n = 1'b1;
    logic tm_window = 1'b0;
    logic tm_sclk = 1'b0;
    wire  tm_sdo;

    bit   armed = 1'b0;                   // set once reset has been asserted
    bit   pclk_on = 1'b0;
    int   samples = 0;
    int   unknowns = 0;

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
        #(HalfPs) pclk = 1'b1;
        #(HalfPs) pclk = 1'b0;
    end

    // UNKNOWN MONITOR
    task automatic sample();
        if (armed) begin
            samples++;
            if ($isunknown(tm_sdo))
                unknowns++;
        end
    endtask

    always @(tm_sdo) sample();
    always @(posedge pclk) sample();
    always @(negedge tm_sclk) sample();
    initial forever #(1000) sample();

    // TESTER SEQUENCES
    task automatic pulse_reset();
        #(3000) tm_rst_n = 1'b0;
        #(1) armed = 1'b1;
        #(3000) tm_rst_n = 1'b1;
        #(3000);
    endtask

    task automatic readout();
        // two edges past the seventh bit show what is shifted in
        for (int i = 0; i < 9; i++) begin
            #(SclkHalfPs) tm_sclk = 1'b1;
            #(SclkHalfPs) tm_sclk = 1'b0;
        end
        #(SclkHalfPs);
    endtask

    task automatic window(input int length_ps);
        #(370) tm_window = 1'b1;
        #(length_ps) tm_window = 1'b0;
        #(10 * HalfPs);
    endtask

    // SEQUENCE
    // Reset is first asserted at 3 ns, because a reset low from time 0 gives
    // no negedge and would leave the registers unknown.
    initial begin
        pulse_reset();
        readout();

        pclk_on = 1'b1;
        pulse_reset();
        window(64000);
        readout();

        pulse_reset();
        window(300000);
        readout();

        pulse_reset();
        pclk_on = 1'b0;
        window(64000);
        readout();

        tm_en = 1'b0;
        pclk_on = 1'b1;
        pulse_reset();
        window(64000);
        readout();

        // reset in the middle of a window and of a readout
        tm_en = 1'b1;
        pulse_reset();
        tm_window = 1'b1;
        #(20000) tm_rst_n = 1'b0;
        #(2000) tm_rst_n = 1'b1;
        #(20000) tm_window = 1'b0;
        #(10 * HalfPs);
        #(SclkHalfPs) tm_sclk = 1'b1;
        #(SclkHalfPs) tm_sclk = 1'b0;
        #(SclkHalfPs) tm_rst_n = 1'b0;
        #(2000) tm_rst_n = 1'b1;
        readout();

        $display("reset_test samples %0d unknowns %0d", samples, unknowns);
        $finish(0);
    end

endmodule
