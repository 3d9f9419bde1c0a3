// Stand-alone Icarus testbench for trim_cal

module trim_cal_tb;

    localparam integer SETTLE = 4;
    localparam [4:0] NOMINAL = 5'd14;
    localparam integer SEARCH_CYCLES = 10 * SETTLE + 4;
    localparam integer CYCLE_LIMIT = 4000;

    reg clk = 1'b0;
    reg rst = 1'b1;
    reg start = 1'b0;
    reg [4:0] target_p = 5'd0;
    reg [4:0] target_n = 5'd0;
    reg held = 1'b0;
    reg held_value = 1'b0;
    reg [SETTLE-2:0] lag = 0;
    wire above;
    wire [4:0] trimp;
    wire [4:0] trimn;
    wire half;
    wire done;

    integer failures = 0;
    integer code;
    reg finished;

    trim_cal #(.SETTLE(SETTLE), .NOMINAL(NOMINAL)) dut (
        .clk(clk),
        .rst(rst),
        .start(start),
        .above(above),
        .trimp(trimp),
        .trimn(trimn),
        .half(half),
        .done(done)
    );

    always #5 clk = ~clk;

    // Comparator model
    // The comparison reaches above SETTLE - 1 cycles after the code changes, so a machine that
    // samples before its settling time is over reads the previous trial and misses the target.
    wire compare = half ? trimn > target_n : trimp > target_p;
    always @(posedge clk) lag <= {lag, compare};
    assign above = held ? held_value : lag[SETTLE-2];

    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $display("FAIL cycle limit of %0d reached", CYCLE_LIMIT);
        $display("trim_cal_tb: FAIL %0d", failures + 1);
        $finish;
    end

    task check(input ok, input string name);
        begin
            if (!ok) failures = failures + 1;
            $display("%s %s", ok ? "PASS" : "FAIL", name);
        end
    endtask

    task pulse_reset;
        begin
            @(negedge clk) rst = 1'b1;
            @(negedge clk) rst = 1'b0;
        end
    endtask

    // Start pulse, then wait for done and a few cycles more to see the codes held
    task search;
        integer cycle;
        begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            finished = 1'b0;
            for (cycle = 0; cycle < SEARCH_CYCLES && !finished; cycle = cycle + 1)
                @(negedge clk) finished = done;
            repeat (SETTLE + 2) @(negedge clk);
            finished = finished && done;
        end
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst = 1'b0;
        @(negedge clk);
        check(trimp == NOMINAL && trimn == NOMINAL && !done && !half,
              $sformatf("idle after reset: trimp=%0d trimn=%0d done=%b", trimp, trimn, done));

        // Target sweep
        for (code = 0; code < 32; code = code + 1) begin
            target_p = code;
            target_n = 31 - code;
            search;
            check(finished && trimp == target_p && trimn == target_n,
                  $sformatf("targets %0d %0d: trimp=%0d trimn=%0d done=%b",
                            target_p, target_n, trimp, trimn, done));
        end

        // Reset in the negative half's search
        target_p = 5'd9;
        target_n = 5'd22;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (7 * SETTLE) @(negedge clk);
        check(half && !done, "negative half under search before reset");
        pulse_reset;
        check(trimp == NOMINAL && trimn == NOMINAL && !done && !half,
              $sformatf("reset mid-search: trimp=%0d trimn=%0d done=%b half=%b", trimp, trimn, done, half));
        search;
        check(finished && trimp == target_p && trimn == target_n,
              $sformatf("search after reset: trimp=%0d trimn=%0d done=%b", trimp, trimn, done));
        pulse_reset;
        check(trimp == NOMINAL && trimn == NOMINAL && !done && !half,
              $sformatf("reset after done: trimp=%0d trimn=%0d done=%b", trimp, trimn, done));

        // Comparator held
        held = 1'b1;
        held_value = 1'b0;
        search;
        check(finished && trimp == 5'd31 && trimn == 5'd31,
              $sformatf("above held at 0 ends at 31: trimp=%0d trimn=%0d", trimp, trimn));
        held_value = 1'b1;
        search;
        check(finished && trimp == 5'd0 && trimn == 5'd0,
              $sformatf("above held at 1 ends at 0: trimp=%0d trimn=%0d", trimp, trimn));

        if (failures == 0)
            $display("trim_cal_tb: PASS");
        else
            $display("trim_cal_tb: FAIL %0d", failures);
        $finish;
    end

endmodule
