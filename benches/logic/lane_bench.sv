// ----------------------------------------------------------------------
// lane_bench.sv  self-checking Verilator testbench of lane_test
// ----------------------------------------------------------------------
`timescale 1ps / 1fs

module lane_bench;
    import wavcdr_pkg::*;

    localparam real SCAN_PS        = 20000.0;
    localparam int  SPACING        = 16;    // clk_q periods between injected errors
    localparam int  SETTLE         = 40;    // clk_q periods for the checker to load
    localparam int  STUCK          = 3000;  // enough for 255 errors at one in eight periods
    localparam int  LOCK_WAIT_UI   = 400;
    localparam int  LOCK_WINDOW_UI = 200;
    localparam real LOCK_BAND_UI   = 0.1;   // against 0.4 UI of drift at a 0.2 % offset

    real ui, data_start;

    // ------------------------------------------------------------------
    // Loop model and stuck-data mux
    // ------------------------------------------------------------------
    logic   inject, stuck_low, stuck_high;
    logic   rclk, rdata, model_clk_q, model_data_q, line_data, data_q;
    real    vctrl;
    longint rdata_index;

    wavcdr_model model (
        .inject      (inject),
        .rclk        (rclk),
        .rdata       (rdata),
        .clk_q       (model_clk_q),
        .data_q      (model_data_q),
        .data        (line_data),
        .vctrl       (vctrl),
        .rdata_index (rdata_index)
    );

    assign data_q = stuck_low ? 1'b0 : stuck_high ? 1'b1 : model_data_q;

    logic rst_n, chk_en, scan_clk, scan_en;
    logic model_scan_out, div64_out;

    lane_test dut (
        .rst_n, .clk_q(model_clk_q), .data_q, .chk_en, .scan_clk, .scan_en,
        .scan_out(model_scan_out), .div64_out
    );

    // ------------------------------------------------------------------
    // Small source for the dropped-bit cases
    // ------------------------------------------------------------------
    // The model never drops a serial bit, so the slip and fresh_start
    // cases run a second lane_test on the quarter-rate stand-in.
    logic slip, slip_clk_q, slip_data_q, slip_scan_out, slip_div64_out;

    qrate_source #(.UI_NS(1.0)) slip_source (
        .flip(1'b0), .slip, .stuck_low(1'b0), .stuck_high(1'b0), .clk_q(slip_clk_q), .data_q(slip_data_q)
    );

    lane_test slip_dut (
        .rst_n, .clk_q(slip_clk_q), .data_q(slip_data_q), .chk_en, .scan_clk, .scan_en,
        .scan_out(slip_scan_out), .div64_out(slip_div64_out)
    );

    logic       on_slip_source;
    logic       clk_q, scan_out;
    logic [7:0] counter;

    assign clk_q    = on_slip_source ? slip_clk_q : model_clk_q;
    assign scan_out = on_slip_source ? slip_scan_out : model_scan_out;
    assign counter  = on_slip_source ? slip_dut.errors : dut.errors;

    // ------------------------------------------------------------------
    // Model monitors
    // ------------------------------------------------------------------
    // kept is the index of the retimed bit last launched on data_q, and
    // reached counts the data_q bits that differ from the sent pattern,
    // which only an injected error can cause.
    longint kept = -1, last_index = -1, rclk_rises = 0;
    int     reached = 0, slipped = 0;
    bit     watch_index = 0;

    always @(negedge model_clk_q) begin
        longint which;
        which = rdata_index;
        kept  = which;
        #1;
        if (model_data_q !== data_bit(which)) reached++;
    end

    always @(negedge rclk) begin
        #1;
        if (watch_index && rdata_index != last_index + 1) slipped++;
        last_index = rdata_index;
    end

    always @(posedge rclk) rclk_rises++;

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
    task automatic restart(input bit slip_source_lane = 1'b0);
        {chk_en, scan_en, scan_clk, inject, slip, stuck_low, stuck_high} = '0;
        on_slip_source = slip_source_lane;
        rst_n = 1'b0;
        periods(3);
        #(ui);
        rst_n = 1'b1;
        periods(SETTLE);
    endtask

    // The source inverts the bit that enters it three bits after the one
    // on the line. Just after a falling rclk edge the line still holds the
    // bit that S2 took there, so the pulse is raised then, when that bit is
    // three short of a bit that data_q keeps.
    task automatic flip_kept_bit();
        do begin
            @(negedge rclk);
            #1;
        end while ((((rdata_index + 3 - kept) % 4) + 4) % 4 != 0);
        inject = 1'b1;
        @(negedge rclk);
        inject = 1'b0;
    endtask

    task automatic flip(input int count, output int seen);
        int earlier = reached;
        repeat (count) begin
            flip_kept_bit();
            periods(SPACING);
        end
        seen = reached - earlier;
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
            #(SCAN_PS / 2) scan_clk = 1'b1;
            #(SCAN_PS / 4) scan_en = 1'b1;
            #(SCAN_PS / 4) scan_clk = 1'b0;
            value[bit_index] = scan_out;
        end
        scan_en = 1'b0;
        if (value !== counter) mismatches++;
    endtask

    task automatic read(output logic [7:0] value);
        hold(1'b0);
        scan(value);
    endtask

    // ------------------------------------------------------------------
    // Lock
    // ------------------------------------------------------------------
    // The rising rclk edges are taken against the data transitions at
    // data_start + n UI, the source having no jitter in this bench.
    real lock_low, lock_high;

    task automatic wait_for_lock();
        real phase, first;
        #(LOCK_WAIT_UI * ui);
        @(negedge rclk) #1 last_index = rdata_index;
        watch_index = 1'b1;
        lock_low  = 0.0;
        lock_high = 0.0;
        for (int edge_count = 0; edge_count < LOCK_WINDOW_UI; edge_count++) begin
            @(posedge rclk);
            phase = ($realtime - data_start) / ui;
            if (edge_count == 0) first = phase;
            phase -= first;
            phase -= $floor(phase + 0.5);
            if (phase < lock_low)  lock_low  = phase;
            if (phase > lock_high) lock_high = phase;
        end
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    logic [7:0] value, first, second;
    int         seen, more;
    longint     div_rise[3];

    initial begin
        ui         = param("ui_s") * 1e12;
        data_start = param("data_start_s") * 1e12;
        {rst_n, chk_en, scan_en, scan_clk, inject, slip, stuck_low, stuck_high, on_slip_source} = '0;
        wait_for_lock();

        restart();
        hold(1'b1);
        periods(2000);
        read(value);
        report("clean", value === 8'd0 && reached == 0,
               $sformatf("read %0d, expected 0, %0d data_q bits wrong", value, reached));

        restart();
        hold(1'b1);
        periods(100);
        flip(1, seen);
        periods(100);
        read(value);
        report("one_error", value === 8'd1 && seen == 1,
               $sformatf("read %0d with %0d of 1 injected errors on data_q, expected 1", value, seen));

        restart();
        hold(1'b1);
        flip(300, seen);
        read(value);
        report("saturate", value === 8'd255 && seen == 300,
               $sformatf("read %0d with %0d of 300 injected errors on data_q, expected 255", value, seen));

        restart();
        hold(1'b1);
        flip(53, seen);
        read(value);
        report("bit_order", value === 8'h35 && seen == 53,
               $sformatf("read 0x%02h with %0d of 53 injected errors on data_q, expected 0x35", value, seen));

        restart();
        hold(1'b0);
        flip(20, seen);
        scan(first);
        hold(1'b1);
        flip(3, more);
        read(second);
        report("frozen", first === 8'd0 && second === 8'd3 && seen == 20 && more == 3,
               $sformatf("read %0d after %0d errors with chk_en low and %0d after %0d more, expected 0 and 3",
                         first, seen, second, more));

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

        restart();
        div_rise = '{default: 0};
        for (int rise = 0; rise < 3; rise++) begin
            @(posedge div64_out);
            div_rise[rise] = rclk_rises;
        end
        report("div64", div_rise[1] - div_rise[0] == 64 && div_rise[2] - div_rise[1] == 64,
               $sformatf("%0d and %0d ring periods, expected 64", div_rise[1] - div_rise[0],
                         div_rise[2] - div_rise[1]));

        report("lock", lock_high - lock_low < LOCK_BAND_UI && slipped == 0,
               $sformatf("phase spread %.3f UI over %0d UI from %0d UI, %0d bits slipped after it",
                         lock_high - lock_low, LOCK_WINDOW_UI, LOCK_WAIT_UI, slipped));
        watch_index = 1'b0;

        // a dropped serial bit must cost a short burst, then a reload
        restart(1'b1);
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
        restart(1'b1);
        slip = 1'b1;
        periods(1);
        slip = 1'b0;
        hold(1'b1);
        periods(2000);
        read(value);
        report("fresh_start", value === 8'd0, $sformatf("read %0d, expected 0", value));

        report("scan_matches_counter", mismatches == 0,
               $sformatf("%0d scans differ from the counter", mismatches));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
