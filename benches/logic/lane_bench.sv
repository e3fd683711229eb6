// ----------------------------------------------------------------------
// lane_bench.sv  self-checking Verilator testbench of lane_test
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module lane_bench;

    localparam real UI_NS       = 1.0;
    localparam real SCAN_NS     = 20.0;
    localparam int  SPACING     = 16;       // clk_q periods between injected errors
    localparam int  SETTLE      = 40;       // clk_q periods for the checker to load
    localparam int  STUCK       = 3000;     // enough for 255 errors at one in eight periods

    logic rst_n, chk_en, scan_clk, scan_en;
    logic flip, slip, stuck_low, stuck_high;
    logic clk_q, data_q, scan_out, div64_out;

    qrate_source #(.UI_NS(UI_NS)) source (
        .flip, .slip, .stuck_low, .stuck_high, .clk_q, .data_q
    );

    lane_test dut (
        .rst_n, .clk_q, .data_q, .chk_en, .scan_clk, .scan_en, .scan_out, .div64_out
    );

    int failures   = 0;
    int mismatches = 0;

    // ------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------
    task automatic periods(input int count);
        repeat (count) @(posedge clk_q);
    endtask

    task automatic report(input string name, input bit passed, input string detail);
        if (!passed) failures++;
        $display("case %s: %s (%s)", name, passed ? "pass" : "fail", detail);
    endtask

    // rst_n is released a quarter period after a rising edge of clk_q
    task automatic restart();
        {chk_en, scan_en, scan_clk, flip, slip, stuck_low, stuck_high} = '0;
        rst_n = 1'b0;
        periods(3);
        #(UI_NS);
        rst_n = 1'b1;
        periods(SETTLE);
    endtask

    task automatic inject(input int count);
        repeat (count) begin
            flip = 1'b1;
            periods(1);
            flip = 1'b0;
            periods(SPACING - 1);
        end
    endtask

    // two periods to synchronise, one to start and seven to load
    task automatic hold(input bit enable);
        chk_en = enable;
        periods(12);
    endtask

    // One capture edge with scan_en low, then seven shifts with scan_en
    // high. scan_out is read at the falling edge after each rising edge.
    task automatic scan(output logic [7:0] value);
        value = '0;
        scan_en = 1'b0;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            #(SCAN_NS / 2) scan_clk = 1'b1;
            #(SCAN_NS / 4) scan_en = 1'b1;
            #(SCAN_NS / 4) scan_clk = 1'b0;
            value[bit_index] = scan_out;
        end
        scan_en = 1'b0;
        if (value !== dut.errors) mismatches++;
    endtask

    task automatic read(output logic [7:0] value);
        hold(1'b0);
        scan(value);
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    logic [7:0] value, first, second;
    real        rise_time[3];
    int         clk_count;

    initial begin
        restart();
        hold(1'b1);
        periods(2000);
        read(value);
        report("clean", value === 8'd0, $sformatf("read %0d, expected 0", value));

        restart();
        hold(1'b1);
        periods(100);
        inject(1);
        periods(100);
        read(value);
        report("one_error", value === 8'd1, $sformatf("read %0d, expected 1", value));

        restart();
        hold(1'b1);
        inject(300);
        read(value);
        report("saturate", value === 8'd255, $sformatf("read %0d after 300 errors, expected 255", value));

        restart();
        hold(1'b1);
        inject(53);
        read(value);
        report("bit_order", value === 8'h35, $sformatf("read 0x%02h after 53 errors, expected 0x35", value));

        restart();
        hold(1'b0);
        inject(20);
        scan(first);
        hold(1'b1);
        inject(3);
        read(second);
        report("frozen", first === 8'd0 && second === 8'd3,
               $sformatf("read %0d with chk_en low and %0d after 3 more, expected 0 and 3", first, second));

        restart();
        hold(1'b1);
        stuck_low = 1'b1;
        periods(STUCK);
        read(value);
        stuck_low = 1'b0;
        report("stuck_low", value === 8'd255, $sformatf("read %0d, expected 255", value));

        restart();
        hold(1'b1);
        stuck_high = 1'b1;
        periods(STUCK);
        read(value);
        stuck_high = 1'b0;
        report("stuck_high", value === 8'd255, $sformatf("read %0d, expected 255", value));

        // a dropped serial bit must cost a short burst, then a reload
        restart();
        hold(1'b1);
        periods(100);
        slip = 1'b1;
        periods(1);
        slip = 1'b0;
        periods(300);
        read(first);
        hold(1'b1);
        periods(2000);
        read(second);
        report("slip", first > 0 && first < 128 && second === first,
               $sformatf("read %0d after the slip and %0d after 2000 more periods", first, second));

        // a checker left out of step while chk_en is low starts afresh
        restart();
        slip = 1'b1;
        periods(1);
        slip = 1'b0;
        hold(1'b1);
        periods(2000);
        read(value);
        report("fresh_start", value === 8'd0, $sformatf("read %0d, expected 0", value));

        report("scan_matches_counter", mismatches == 0,
               $sformatf("%0d scans differ from the counter", mismatches));

        restart();
        @(posedge div64_out) rise_time[0] = $realtime;
        clk_count = 0;
        fork
            begin
                @(posedge div64_out) rise_time[1] = $realtime;
                @(posedge div64_out) rise_time[2] = $realtime;
            end
            begin
                forever @(posedge clk_q) if (rise_time[1] == 0.0) clk_count++;
            end
        join_any
        disable fork;
        report("div64", rise_time[1] - rise_time[0] == 64.0 * UI_NS
                        && rise_time[2] - rise_time[1] == 64.0 * UI_NS && clk_count == 16,
               $sformatf("%0.3f and %0.3f ring periods, %0d clk_q periods",
                         (rise_time[1] - rise_time[0]) / UI_NS, (rise_time[2] - rise_time[1]) / UI_NS,
                         clk_count));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
