// Reset test of dsm_ctrl in Icarus, counting unknown outputs once rst_n has been asserted

`timescale 1ns / 1fs

module dsm_ctrl_reset_tb;

    localparam real PERIOD = 195.3125;
    localparam int PRINT_LIMIT = 10;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic bit_in = 1'bx;
    logic rst;
    logic bit_out;
    logic ovl;

    dsm_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .bit_in(bit_in),
        .rst(rst),
        .bit_out(bit_out),
        .ovl(ovl)
    );

    int unknown_outputs = 0;
    bit clock_on = 1'b0;
    bit checking = 1'b0;
    logic [15:0] lfsr = 16'hace1;

    task automatic check_known(input string name, input logic value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            if (unknown_outputs <= PRINT_LIMIT) $display("UNKNOWN %s at %0.3f ns", name, $realtime);
        end
    endtask

    task automatic sample_outputs();
        check_known("rst", rst);
        check_known("bit_out", bit_out);
        check_known("ovl", ovl);
    endtask

    // clock, held low until started
    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    // samples 1 ns after each clock edge
    always @(clk) if (checking) begin
        #1;
        sample_outputs();
    end

    // comparator bit from a 16-bit LFSR, changed after the rising edge
    task automatic next_bit(input bit hold);
        @(posedge clk);
        #10;
        if (!hold) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            bit_in = lfsr[0];
        end
    endtask

    initial begin
        // power-up with unknown inputs, then rst_n with the clock stopped
        #10 rst_n = 1'b0;
        #1 checking = 1'b1;
        sample_outputs();

        // clock running, en and bit_in still unknown
        clock_on = 1'b1;
        repeat (8) @(posedge clk);
        #10 en = 1'b1;
        bit_in = 1'b0;
        next_bit(1'b0);
        rst_n = 1'b1;

        // random bits with overload runs and one en drop
        for (int cycle = 0; cycle < 4000; cycle++) begin
            if (cycle == 1500) en = 1'b0;
            if (cycle == 1510) en = 1'b1;
            next_bit((cycle % 1000) >= 900);
        end

        // rst_n again, off the clock edges
        #31.7 rst_n = 1'b0;
        #0.01 sample_outputs();
        repeat (4) next_bit(1'b0);
        rst_n = 1'b1;
        repeat (200) next_bit(1'b0);

        checking = 1'b0;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
