// =============================================================================
// hued_sinc3.sv : sinc3 decimator by 128 for the modulator's codes
// =============================================================================

module hued_sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  code,
    output logic [22:0] data,
    output logic        valid
);

    localparam int WIDTH = 23;

    // -------------------------------------------------------------------------
    // Input code
    // -------------------------------------------------------------------------
    // code is {up, dn} and its value is up - dn, so 11 is a zero like 00.
    // The two bits are never read as a signed number.
    logic signed [1:0] value;

    assign value = $signed({1'b0, code[1]}) - $signed({1'b0, code[0]});

    // Every register runs on the falling edge, because the modulator changes
    // up and dn early in phase 1 and holds them through the falling edge.
    logic signed [1:0] sample;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample <= '0;
        else        sample <= value;
    end

    // -------------------------------------------------------------------------
    // Integrators at the input rate
    // -------------------------------------------------------------------------
    // Each sum wraps modulo 2^23. The output never exceeds 2^21 in magnitude,
    // so the combs' differences cancel every wrap.
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + WIDTH'(sample);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // -------------------------------------------------------------------------
    // Decimation phase
    // -------------------------------------------------------------------------
    logic [6:0] phase;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) phase <= '0;
        else        phase <= phase + 7'd1;
    end

    // -------------------------------------------------------------------------
    // Combs at the output rate
    // -------------------------------------------------------------------------
    // The three combs act on three successive edges after each decimation
    // edge, so every path is one clock long and the word leaves two edges
    // after the decimation edge.
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= (phase == 7'd2);
            case (phase)
                7'd0: begin
                    comb1  <= integrator3 - delay1;
                    delay1 <= integrator3;
                end
                7'd1: begin
                    comb2  <= comb1 - delay2;
                    delay2 <= comb1;
                end
                7'd2: begin
                    data   <= comb2 - delay3;
                    delay3 <= comb2;
                end
                default: ;
            endcase
        end
    end

endmodule
