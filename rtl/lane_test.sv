// ----------------------------------------------------------------------
// lane_test.sv  quarter-rate PRBS7 checker with scan and divider
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module lane_test (
    input  logic rst_n,
    input  logic clk_q,
    input  logic data_q,
    input  logic chk_en,
    input  logic scan_clk,
    input  logic scan_en,
    output logic scan_out,
    output logic div64_out
);

    // ------------------------------------------------------------------
    // Reset and enable synchronisers
    // ------------------------------------------------------------------
    // rst_n clears every register at once and is released to the clk_q
    // domain through two stages. The scan register takes rst_n directly,
    // because scan_clk is stopped whenever reset changes.
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk_q or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    logic [1:0] enable_sync;

    always_ff @(posedge clk_q or negedge run_n)
        if (!run_n) enable_sync <= 2'b00;
        else        enable_sync <= {enable_sync[0], chk_en};

    // ------------------------------------------------------------------
    // Input capture
    // ------------------------------------------------------------------
    logic received;

    always_ff @(posedge clk_q or negedge run_n)
        if (!run_n) received <= 1'b0;
        else        received <= data_q;

    // ------------------------------------------------------------------
    // PRBS7 checker, x^7 + x^6 + 1
    // ------------------------------------------------------------------
    // pattern[0] is the newest bit. The register is filled from seven
    // received bits, then runs on its own predictions, so that a single
    // bit error is counted once. An all-zero register counts as an error
    // and is refilled, since stuck-low data would otherwise load it and
    // predict zeros for ever. RELOAD_RUN errors in a row also refill it,
    // and so does the rise of the synchronised chk_en, so that counting
    // starts on seven fresh bits and not on a state left from acquisition.
    localparam logic [2:0] RELOAD_RUN = 3'd4;

    logic [6:0] pattern;
    logic [2:0] filled;
    logic [2:0] run_length;
    logic       starting, loading, predicted, empty, error, reload;

    assign starting  = enable_sync[0] && !enable_sync[1];
    assign loading   = filled != 3'd7;
    assign predicted = pattern[6] ^ pattern[5];
    assign empty     = pattern == 7'd0;
    assign error     = !loading && (empty || received != predicted);
    assign reload    = error && (empty || run_length == RELOAD_RUN - 3'd1);

    always_ff @(posedge clk_q or negedge run_n)
        if (!run_n) begin
            pattern    <= 7'd0;
            filled     <= 3'd0;
            run_length <= 3'd0;
        end else if (starting) begin
            filled     <= 3'd0;
            run_length <= 3'd0;
        end else if (loading) begin
            pattern    <= {pattern[5:0], received};
            filled     <= filled + 3'd1;
            run_length <= 3'd0;
        end else begin
            pattern    <= {pattern[5:0], predicted};
            filled     <= reload ? 3'd0 : 3'd7;
            run_length <= (error && !reload) ? run_length + 3'd1 : 3'd0;
        end

    // ------------------------------------------------------------------
    // Saturating error counter
    // ------------------------------------------------------------------
    logic [7:0] errors;

    always_ff @(posedge clk_q or negedge run_n)
        if (!run_n)
            errors <= 8'd0;
        else if (enable_sync[1] && error && errors != 8'hFF)
            errors <= errors + 8'd1;

    // ------------------------------------------------------------------
    // Scan out
    // ------------------------------------------------------------------
    // Each scan_clk edge with scan_en low loads the counter, which must
    // have been frozen by chk_en low for three clk_q periods. With scan_en
    // high each edge shifts towards scan_out, most significant bit first.
    logic [7:0] scan_shift;

    always_ff @(posedge scan_clk or negedge rst_n)
        if (!rst_n)       scan_shift <= 8'd0;
        else if (scan_en) scan_shift <= {scan_shift[6:0], 1'b0};
        else              scan_shift <= errors;

    assign scan_out = scan_shift[7];

    // ------------------------------------------------------------------
    // Divide by 16
    // ------------------------------------------------------------------
    logic [3:0] divider;

    always_ff @(posedge clk_q or negedge run_n)
        if (!run_n) divider <= 4'd0;
        else        divider <= divider + 4'd1;

    assign div64_out = divider[3];

endmodule
