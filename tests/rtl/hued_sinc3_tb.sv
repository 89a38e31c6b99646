// =============================================================================
// hued_sinc3_tb.sv : self-checking testbench of the sinc3 decimator
// =============================================================================
`timescale 1ns / 1ps

module hued_sinc3_tb;

    localparam int PERIOD     = 50;
    localparam int CODE_DELAY = 5;
    localparam int RATE       = 128;
    localparam int TAPS       = 3 * (RATE - 1) + 1;
    localparam int MAX_LENGTH = 16384;
    localparam int MAX_WORDS  = MAX_LENGTH / RATE + 2;

    // Word j holds the filter output whose newest code is x[128 j - ALIGN],
    // and it appears after falling edge 128 j + WORD_EDGE.
    localparam int ALIGN     = 4;
    localparam int WORD_EDGE = 2;

    // recorded stream repeated to this many samples
    localparam int RECORDED_REPEATS = 8;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [1:0]  code = 2'b00;
    logic [22:0] data;
    logic        valid;

    hued_sinc3 dut (.clk(clk), .rst_n(rst_n), .code(code), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference: direct convolution with the sinc3 kernel
    // -------------------------------------------------------------------------
    // The kernel is built by convolving three 128-sample boxcars, and each
    // word is a dot product over the input codes. Nothing is carried from one
    // word to the next.
    longint kernel [0:TAPS-1];
    logic [1:0] stream [0:MAX_LENGTH-1];
    int length;

    task automatic build_kernel();
        longint boxcar2 [0:2*RATE-2];
        longint total;
        for (int i = 0; i < 2 * RATE - 1; i++) boxcar2[i] = 0;
        for (int a = 0; a < RATE; a++)
            for (int b = 0; b < RATE; b++)
                boxcar2[a + b] += 1;
        for (int i = 0; i < TAPS; i++) kernel[i] = 0;
        for (int i = 0; i < 2 * RATE - 1; i++)
            for (int c = 0; c < RATE; c++)
                kernel[i + c] += boxcar2[i];
        total = 0;
        for (int i = 0; i < TAPS; i++) total += kernel[i];
        if (total != 64'd2097152)
            $fatal(1, "kernel sums to %0d, not 2^21", total);
    endtask

    // up - dn of the stored code; inputs past the end of the stream are zero
    function automatic int code_value(int n);
        if (n < 0 || n >= length) return 0;
        return int'(stream[n][1]) - int'(stream[n][0]);
    endfunction

    function automatic longint reference_word(int j);
        longint sum = 0;
        int newest = RATE * j - ALIGN;
        for (int i = 0; i < TAPS; i++)
            sum += kernel[i] * code_value(newest - i);
        return sum;
    endfunction

    // -------------------------------------------------------------------------
    // One stream from reset
    // -------------------------------------------------------------------------
    int total_mismatches = 0;
    int total_words = 0;

    // every change of data, counted between two samples
    int data_changes = 0;

    always @(data) data_changes++;

    task automatic run_stream(input string name);
        int edges, words, mismatches, expected, j;
        longint want, got;
        logic [22:0] held;

        // reset mid-stream, asynchronously, between clock edges
        #(PERIOD / 3);
        rst_n = 1'b0;
        code  = 2'b00;
        repeat (3) @(posedge clk);
        #(CODE_DELAY);
        rst_n = 1'b1;

        // codes change 5 ns after the rising edge, as the modulator's do
        edges = length + 3;
        expected = (edges - WORD_EDGE - 1) / RATE + 1;
        words = 0;
        mismatches = 0;
        held = '0;
        got = 0;
        data_changes = 0;
        for (int n = 0; n < edges; n++) begin
            code = (n < length) ? stream[n] : 2'b00;
            @(negedge clk);
            @(posedge clk);
            #(CODE_DELAY);
            if (valid === 1'b1) begin
                j = words;
                got = longint'($signed(data));
                want = reference_word(j);
                if (n != RATE * j + WORD_EDGE || $isunknown(data) || got != want
                        || data_changes > 1) begin
                    mismatches++;
                    if (mismatches <= 5)
                        $display("  %s word %0d after edge %0d: %0d, reference %0d",
                                 name, j, n, got, want);
                end
                held = data;
                words++;
            end else begin
                // Between words, data must keep the last word (0 after reset).
                if (valid !== 1'b0 || data !== held || data_changes != 0) begin
                    mismatches++;
                    if (mismatches <= 5)
                        $display("  %s edge %0d: valid %b, data %0d, holding %0d",
                                 name, n, valid, $signed(data), $signed(held));
                end
            end
            data_changes = 0;
        end
        if (words != expected) begin
            $display("  %s: %0d words, %0d expected", name, words, expected);
            mismatches += (words > expected) ? words - expected : expected - words;
        end

        $display("stream %-14s %5d codes, %3d words, %0d mismatched, last word %0d",
                 name, length, words, mismatches, got);
        total_mismatches += mismatches;
        total_words += words;
    endtask

    // -------------------------------------------------------------------------
    // Synthetic streams
    // -------------------------------------------------------------------------
    task automatic fill_constant(input logic [1:0] value, input int count);
        length = count;
        for (int n = 0; n < count; n++) stream[n] = value;
    endtask

    task automatic fill_alternating(input logic [1:0] first, input logic [1:0] second,
                                    input int count);
        length = count;
        for (int n = 0; n < count; n++) stream[n] = (n % 2 == 0) ? first : second;
    endtask

    task automatic fill_random(input int seed_value, input int count);
        int seed = seed_value;
        length = count;
        for (int n = 0; n < count; n++) stream[n] = 2'($random(seed));
    endtask

    task automatic append(input logic [1:0] value, input int count);
        for (int n = 0; n < count; n++) begin
            stream[length] = value;
            length++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Streams from files: one "up dn" pair a line, '#' starts a comment
    // -------------------------------------------------------------------------
    task automatic read_stream(input string path);
        int file, up, dn, fields, line_number;
        string line;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        length = 0;
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            fields = $sscanf(line, "%d %d", up, dn);
            if (fields != 2 || up < 0 || up > 1 || dn < 0 || dn > 1)
                $fatal(1, "%s line %0d: not an up dn pair", path, line_number);
            if (length >= MAX_LENGTH) $fatal(1, "%s is longer than %0d codes", path, MAX_LENGTH);
            stream[length] = {up[0], dn[0]};
            length++;
        end
        $fclose(file);
        if (length == 0) $fatal(1, "%s holds no codes", path);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    string model_path, recorded_path;
    int recorded_length;

    initial begin
        if (!$value$plusargs("model=%s", model_path))
            $fatal(1, "no +model= bitstream given");
        if (!$value$plusargs("recorded=%s", recorded_path))
            $fatal(1, "no +recorded= stream given");
        build_kernel();

        fill_constant(2'b10, 1024);            run_stream("plus_one");
        fill_constant(2'b01, 1024);            run_stream("minus_one");
        fill_constant(2'b00, 1024);            run_stream("zero");
        fill_constant(2'b11, 1024);            run_stream("code_11");
        fill_alternating(2'b10, 2'b01, 1024);  run_stream("alternating");
        fill_alternating(2'b11, 2'b01, 1024);  run_stream("alternating_11");
        fill_random(1, 4096);                  run_stream("random_1");
        fill_random(2, 4096);                  run_stream("random_2");

        length = 0;
        append(2'b00, 300);
        append(2'b10, 600);
        append(2'b01, 700);
        append(2'b11, 400);
        append(2'b10, 500);
        run_stream("steps");

        read_stream(model_path);
        run_stream("model_sine");

        // The recorded stream is shorter than the filter's settling, so it
        // is repeated end to end and every word of the result is compared.
        read_stream(recorded_path);
        recorded_length = length;
        if (recorded_length * RECORDED_REPEATS > MAX_LENGTH)
            $fatal(1, "recorded stream too long to repeat");
        for (int n = recorded_length; n < recorded_length * RECORDED_REPEATS; n++)
            stream[n] = stream[n % recorded_length];
        length = recorded_length * RECORDED_REPEATS;
        run_stream("recorded");

        if (total_words == 0) $fatal(1, "no output word was compared");
        $display("words compared %0d", total_words);
        $display("mismatches = %0d", total_mismatches);
        $finish;
    end

endmodule
