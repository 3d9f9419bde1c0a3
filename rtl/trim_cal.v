// Calibrates the gain trim of both rectifier halves, TRIMP first and then TRIMN, by a 5-step
// successive approximation from the MSB down. Each step sets the bit under test, waits SETTLE clock
// cycles for the output to settle and samples the comparator once, clearing the bit when the output
// is above the reference. A rising edge on start begins a search from NOMINAL codes, done is
// asserted once both codes are found, and rst (synchronous, active high) returns to idle. A search
// also begins on the first clock after a reset when start is high then, as for a rising edge.

module trim_cal #(
    parameter integer SETTLE = 4,
    parameter [4:0] NOMINAL = 5'd14
) (
    input wire clk,
    input wire rst,
    input wire start,
    input wire above,
    output reg [4:0] trimp,
    output reg [4:0] trimn,
    output reg half,
    output reg done
);

    localparam integer COUNT_WIDTH = $clog2(SETTLE + 1);
    localparam [COUNT_WIDTH-1:0] COUNT_START = SETTLE[COUNT_WIDTH-1:0] - 1'b1;

    reg busy;
    reg start_last;
    reg [4:0] bit_under_test;
    reg [COUNT_WIDTH-1:0] count;

    // Decision on the current trial
    wire [4:0] trial = half ? trimn : trimp;
    wire [4:0] decided = above ? trial & ~bit_under_test : trial;
    wire last_bit = bit_under_test[0];
    wire [4:0] next_trial = decided | {1'b0, bit_under_test[4:1]};

    always @(posedge clk) begin
        start_last <= start;

        if (rst) begin
            busy <= 1'b0;
            done <= 1'b0;
            half <= 1'b0;
            trimp <= NOMINAL;
            trimn <= NOMINAL;
            bit_under_test <= 5'b0;
            count <= {COUNT_WIDTH{1'b0}};
            start_last <= 1'b0;
        end else if (!busy) begin
            if (start && !start_last) begin
                busy <= 1'b1;
                done <= 1'b0;
                half <= 1'b0;
                trimp <= 5'b10000;
                trimn <= NOMINAL;
                bit_under_test <= 5'b10000;
                count <= COUNT_START;
            end
        end else if (count != 0) begin
            count <= count - 1'b1;
        end else begin
            count <= COUNT_START;
            bit_under_test <= last_bit ? 5'b10000 : bit_under_test >> 1;

            if (!half) begin
                trimp <= last_bit ? decided : next_trial;
                if (last_bit) begin
                    half <= 1'b1;
                    trimn <= 5'b10000;
                end
            end else begin
                trimn <= last_bit ? decided : next_trial;
                if (last_bit) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
