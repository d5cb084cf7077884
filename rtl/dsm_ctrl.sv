// Control logic of the delta-sigma modulator, in the clk domain.
// It holds the analog reset rst high while rst_n or en is low and for four cycles after,
// retimes the comparator's bit on the falling clk edge, and watches the retimed bitstream for
// overload: a run of 64 identical bits raises rst for two cycles and pulses ovl for one.
// Every register changes on the falling edge, half a cycle away from the clock generator's
// retiming of rst and from the comparator's decision.

// ngspice's d_cosim steps the logic in this module's time unit
`timescale 1ns / 1ps

module dsm_ctrl #(
    parameter int HOLD_CYCLES = 4,
    parameter int RUN_LIMIT = 64,
    parameter int OVERLOAD_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bit_in,
    output logic rst,
    output logic bit_out,
    output logic ovl
);

    localparam int HOLD_WIDTH = $clog2(HOLD_CYCLES + 1);
    localparam int OVERLOAD_WIDTH = $clog2(OVERLOAD_CYCLES + 1);
    localparam int RUN_WIDTH = $clog2(RUN_LIMIT);

    logic [HOLD_WIDTH-1:0] hold_count;
    logic [OVERLOAD_WIDTH-1:0] overload_count;
    logic [HOLD_WIDTH-1:0] quiet_count;
    logic [RUN_WIDTH-1:0] run_length;
    logic overload;

    // the bit sampled now would be the last of RUN_LIMIT identical ones
    assign overload = run_length == RUN_WIDTH'(RUN_LIMIT - 1) && bit_in == bit_out;

    // reset sequence
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_count <= '0;
            overload_count <= '0;
            rst <= 1'b1;
            ovl <= 1'b0;
        end else begin
            ovl <= 1'b0;
            if (!en) begin
                hold_count <= '0;
                overload_count <= '0;
                rst <= 1'b1;
            end else if (hold_count != HOLD_WIDTH'(HOLD_CYCLES)) begin
                hold_count <= hold_count + 1'b1;
                rst <= 1'b1;
            end else if (overload) begin
                overload_count <= OVERLOAD_WIDTH'(OVERLOAD_CYCLES - 1);
                rst <= 1'b1;
                ovl <= 1'b1;
            end else if (overload_count != '0) begin
                overload_count <= overload_count - 1'b1;
                rst <= 1'b1;
            end else begin
                rst <= 1'b0;
            end
        end
    end

    // retimed bit and run length
    // The run counter stays at zero while rst is high and for HOLD_CYCLES after, because
    // integrators held in reset return the same bit every cycle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_out <= 1'b0;
            quiet_count <= HOLD_WIDTH'(HOLD_CYCLES);
            run_length <= '0;
        end else begin
            bit_out <= bit_in;
            if (rst || overload) begin
                quiet_count <= HOLD_WIDTH'(HOLD_CYCLES);
                run_length <= '0;
            end else if (quiet_count != '0) begin
                quiet_count <= quiet_count - 1'b1;
                run_length <= '0;
            end else if (run_length == '0 || bit_in != bit_out) begin
                run_length <= RUN_WIDTH'(1);
            end else begin
                run_length <= run_length + 1'b1;
            end
        end
    end

endmodule
