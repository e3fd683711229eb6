// ----------------------------------------------------------------------
// lane_replay.sv  lane_test on pin events read from a file
// ----------------------------------------------------------------------
`timescale 1fs / 1fs

// Each line of the events file holds a time in femtoseconds, a pin name
// and 0 or 1, in time order. Events at the same femtosecond are separated
// by #0, so that the processes woken by the first, such as a flop on a
// clk_q edge, run before the second is applied. lane_test has no delays,
// so only the printed times show the time unit; %t prints them in fs.
module lane_replay;

    logic rst_n, clk_q, data_q, chk_en, scan_clk, scan_en;
    logic scan_out, div64_out;

    lane_test lane (
        .rst_n, .clk_q, .data_q, .chk_en, .scan_clk, .scan_en, .scan_out, .div64_out
    );

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    logic scan_clk_before;

    always @(div64_out)
        $display("div64 %t %b", $time, div64_out);

    always @(scan_clk) begin
        if (scan_clk_before === 1'b1 && scan_clk === 1'b0)
            $display("scan %t %b", $time, scan_out);
        scan_clk_before = scan_clk;
    end

    // ------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------
    task automatic refuse(input string message);
        $display("error %s", message);
        $fatal(1, message);
    endtask

    // Icarus compares a string case label as a vector of the wrong width
    task automatic apply(input string pin, input logic level);
        if      (pin == "rst_n")    rst_n    = level;
        else if (pin == "clk_q")    clk_q    = level;
        else if (pin == "data_q")   data_q   = level;
        else if (pin == "chk_en")   chk_en   = level;
        else if (pin == "scan_clk") scan_clk = level;
        else if (pin == "scan_en")  scan_en  = level;
        else                        refuse($sformatf("unknown pin %s", pin));
    endtask

    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits
    task automatic check_started;
        if ((^{rst_n, clk_q, data_q, chk_en, scan_clk, scan_en}) === 1'bx)
            refuse("a pin has no level at time 0");
    endtask

    string           path, pin;
    longint unsigned at;
    int              level, file, found, count;

    initial begin
        $timeformat(-15, 0, "", 0);
        if (!$value$plusargs("events=%s", path))
            refuse("no +events= file given");
        file = $fopen(path, "r");
        if (file == 0)
            refuse($sformatf("cannot open %s", path));

        count = 0;
        forever begin
            found = $fscanf(file, "%d %s %d\n", at, pin, level);
            if (found == -1 && $feof(file))
                break;
            if (found != 3)
                refuse($sformatf("event %0d is not a time, a pin and a level", count + 1));
            if (level != 0 && level != 1)
                refuse($sformatf("event %0d: level %0d is not 0 or 1", count + 1, level));
            if (at < $time)
                refuse($sformatf("event %0d at %0d fs goes back in time", count + 1, at));

            if (at > 0 && $time == 0)
                check_started();

            if (at > $time)
                #(at - $time);
            else if (count > 0)
                #0;
            apply(pin, level[0]);
            count++;
        end
        $fclose(file);

        if (count == 0)
            refuse("no events");
        check_started();
        #1;
        $display("end %t %0d", $time, count);
        $finish(0);
    end

endmodule
