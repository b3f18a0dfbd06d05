// Test-mode counter of prescaled tank edges with a serial readout.
`timescale 1ns / 1ps

module tm_counter (
    input  logic pclk,
    input  logic tm_en,
    input  logic tm_rst_n,
    input  logic tm_window,
    input  logic tm_sclk,
    output logic tm_sdo
);

    localparam int Width = 7;
    localparam logic [Width-1:0] Full = '1;

    logic             window_meta;
    logic             window_sync;
    logic [Width-1:0] count;
    logic [Width-1:0] shift;
    logic             loaded;             // shift holds the count

    // WINDOW SYNCHRONISER
    // tm_rst_n clears every register without a clock, so a stopped pclk reads 0
    // and never a previous count. The tester must pulse tm_rst_n before every window.
    always_ff @(posedge pclk or negedge tm_rst_n) begin
        if (!tm_rst_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
        end else begin
            window_meta <= tm_window & tm_en;
            window_sync <= window_meta;
        end
    end

    // EDGE COUNT
    always_ff @(posedge pclk or negedge tm_rst_n) begin
        if (!tm_rst_n)
            count <= '0;
        else if (window_sync && count != Full)
            count <= count + 1'b1;
    end

    // SERIAL READOUT
    // The count enters the tm_sclk domain without a synchroniser. It is stable
    // because the tester shifts only after the window has fallen.
    always_ff @(posedge tm_sclk or negedge tm_rst_n) begin
        if (!tm_rst_n) begin
            shift  <= '0;
            loaded <= 1'b0;
        end else if (!loaded) begin
            shift  <= count;
            loaded <= 1'b1;
        end else begin
            shift <= {shift[Width-2:0], 1'b0};
        end
    end

    assign tm_sdo = shift[Width-1];

endmodule
