// ----------------------------------------------------------------------
// reset_test.sv  Icarus test for unknown outputs after reset
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// Every register starts unknown, as do the inputs other than the clocks.
// rst_n is asserted at 1 ns, and from 2 ns to the end both outputs are
// sampled every 0.25 ns through reset, release, counting and a scan.
module reset_test;

    localparam real CHECK_FROM  = 2.0;
    localparam real CHECK_STEP  = 0.25;
    localparam real END_NS      = 1200.0;

    logic rst_n, chk_en, scan_clk, scan_en;
    logic flip, slip, stuck_low, stuck_high;
    logic clk_q, source_data, data_q, scan_out, div64_out;
    logic inputs_valid;

    qrate_source source (
        .flip, .slip, .stuck_low, .stuck_high, .clk_q, .data_q(source_data)
    );

    assign data_q = inputs_valid ? source_data : 1'bx;

    lane_test dut (
        .rst_n, .clk_q, .data_q, .chk_en, .scan_clk, .scan_en, .scan_out, .div64_out
    );

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    initial begin
        {flip, slip, stuck_low, stuck_high} = '0;
        inputs_valid = 1'b0;
        {rst_n, chk_en, scan_en} = 'x;
        scan_clk = 1'b0;
        #1  rst_n = 1'b0;
        #19 inputs_valid = 1'b1;
        chk_en  = 1'b0;
        scan_en = 1'b0;
        #11 rst_n = 1'b1;
        #70  chk_en = 1'b1;
        #300 flip = 1'b1;
        #4   flip = 1'b0;
        #300 chk_en = 1'b0;
        #20;
        repeat (8) begin
            #10 scan_clk = 1'b1;
            #5  scan_en  = 1'b1;
            #5  scan_clk = 1'b0;
        end
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    int samples = 0;
    bit scan_unknown = 0, divider_unknown = 0;

    initial begin
        #(CHECK_FROM);
        while ($realtime <= END_NS) begin
            samples++;
            if ($isunknown(scan_out))  scan_unknown = 1;
            if ($isunknown(div64_out)) divider_unknown = 1;
            #(CHECK_STEP);
        end
        $display("output scan_out: %s", scan_unknown ? "unknown" : "known");
        $display("output div64_out: %s", divider_unknown ? "unknown" : "known");
        $display("samples = %0d", samples);
        $display("reset_x = %0d", scan_unknown + divider_unknown);
        $finish;
    end

endmodule
