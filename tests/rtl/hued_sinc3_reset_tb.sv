// =============================================================================
// hued_sinc3_reset_tb.sv : unknown outputs after reset, Icarus
// =============================================================================
`timescale 1ns / 1ps

module hued_sinc3_reset_tb;

    localparam int PERIOD     = 50;
    localparam int CODE_DELAY = 5;

    // long enough for every register to reach data through the combs
    localparam int WATCH_CYCLES = 5 * 128;

    logic        clk = 1'b1;
    logic        rst_n;
    logic [1:0]  code;
    logic [22:0] data;
    logic        valid;

    hued_sinc3 dut (.clk(clk), .rst_n(rst_n), .code(code), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    int unknowns = 0;
    int checks = 0;
    int seed = 7;

    // X or Z bits among data and valid
    function automatic int count_unknown();
        int count = 0;
        logic [23:0] outputs = {valid, data};
        for (int i = 0; i < 24; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        return count;
    endfunction

    task automatic check(input string where);
        int found = count_unknown();
        checks++;
        if (found != 0 && unknowns < 50)
            $display("  %s at %0t ns: %0d unknown bits (valid %b, data %b)",
                     where, $time, found, valid, data);
        unknowns += found;
    endtask

    // Outputs are checked while reset is held, then after every edge until
    // each register has reached data, with known random codes.
    task automatic reset_and_watch(input string name);
        #1;
        check({name, ", reset asserted"});
        repeat (3) begin
            @(posedge clk);
            #(CODE_DELAY);
            check({name, ", reset held"});
        end
        rst_n = 1'b1;
        for (int n = 0; n < WATCH_CYCLES; n++) begin
            code = 2'($random(seed));
            @(negedge clk);
            #1;
            check({name, ", after release"});
        end
        $display("%s: checked through %0d cycles after release", name, WATCH_CYCLES);
    endtask

    initial begin
        // Power-up. The modulator's latches are unknown until its first
        // decision, so code is X while reset is held.
        rst_n = 1'bx;
        code  = 2'bxx;
        #(PERIOD * 2 + 10);
        rst_n = 1'b0;
        reset_and_watch("power-up");

        // Mid-stream. Unknown codes first poison every integrator and comb,
        // so only a reset of each register brings the outputs back.
        repeat (3 * 128) begin
            @(posedge clk);
            #(CODE_DELAY);
            code = 2'bxx;
        end
        #(PERIOD / 3);
        if (count_unknown() == 0)
            $fatal(1, "unknown codes did not reach the outputs before the mid-stream reset");
        rst_n = 1'b0;
        reset_and_watch("mid-stream");

        if (checks == 0) $fatal(1, "nothing was checked");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
