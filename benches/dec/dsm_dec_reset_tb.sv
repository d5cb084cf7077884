// Reset test of dsm_dec in Icarus, counting unknown outputs once rst_n has been asserted

`timescale 1ns / 1fs

module dsm_dec_reset_tb;

    localparam real PERIOD = 195.3125;
    localparam int PRINT_LIMIT = 10;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic run = 1'bx;
    logic bit_in = 1'bx;
    logic ovl = 1'bx;
    logic [19:0] pcm;
    logic pcm_valid;
    logic pcm_ovl;

    dsm_dec dec (
        .clk(clk),
        .rst_n(rst_n),
        .run(run),
        .bit_in(bit_in),
        .ovl(ovl),
        .pcm(pcm),
        .pcm_valid(pcm_valid),
        .pcm_ovl(pcm_ovl)
    );

    int unknown_outputs = 0;
    int words = 0;
    bit clock_on = 1'b0;
    bit checking = 1'b0;
    logic [15:0] lfsr = 16'hace1;

    task automatic check_known(input string name, input logic [19:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            if (unknown_outputs <= PRINT_LIMIT) $display("UNKNOWN %s at %0.3f ns", name, $realtime);
        end
    endtask

    task automatic sample_outputs();
        check_known("pcm", pcm);
        check_known("pcm_valid", 20'(pcm_valid));
        check_known("pcm_ovl", 20'(pcm_ovl));
    endtask

    // clock, held low until started
    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    // samples 1 ns after each clock edge
    always @(clk) if (checking) begin
        #1;
        sample_outputs();
    end

    always @(negedge clk) if (pcm_valid === 1'b1) words++;

    // bitstream from a 16-bit LFSR and a rare overload flag, changed after the rising edge
    task automatic next_bit(input bit hold);
        @(posedge clk);
        #10;
        if (!hold) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            bit_in = lfsr[0];
            ovl = lfsr[7:0] == 8'h5a;
        end
    endtask

    initial begin
        // power-up with unknown inputs, then rst_n with the clock stopped
        #10 rst_n = 1'b0;
        #1 checking = 1'b1;
        sample_outputs();

        // clock running, run low as it is while rst_n is low, bit_in and ovl still unknown
        #5 run = 1'b0;
        clock_on = 1'b1;
        repeat (8) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (8) next_bit(1'b1);
        bit_in = 1'b0;
        ovl = 1'b0;
        run = 1'b1;

        // random bits with one drop of run and stretches of a held bit
        for (int cycle = 0; cycle < 4000; cycle++) begin
            if (cycle == 1500) run = 1'b0;
            if (cycle == 1510) run = 1'b1;
            next_bit((cycle % 1000) >= 900);
        end

        // rst_n again, off the clock edges, with run following it
        #31.7 rst_n = 1'b0;
        run = 1'b0;
        #0.01 sample_outputs();
        repeat (4) next_bit(1'b0);
        rst_n = 1'b1;
        run = 1'b1;
        repeat (300) next_bit(1'b0);

        checking = 1'b0;
        // a filter that never ran would pass the count above without testing it
        if (words < 50) $fatal(1, "dsm_dec_reset_tb: only %0d words in 4,300 cycles", words);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
