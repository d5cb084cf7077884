// Testbench of dsm_dec behind dsm_ctrl and the real-number model, logging every falling edge for
// benches/dec/check.py, which holds the reference and judges the words

// Femtosecond precision keeps the half period of 97.65625 ns exact.
`timescale 1ns / 1fs

module dsm_dec_tb;

    localparam real PERIOD = 195.3125;
    localparam real FULL_SCALE = 0.4;
    localparam real PI = 3.141592653589793;
    localparam int PRINT_LIMIT = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic force_bit = 1'b0;
    logic forced_value = 1'b0;
    real vin = 0.0;

    logic run;
    logic rst;
    logic bit_out;
    logic ovl;
    logic v;
    real y1;
    real y2;
    logic dec_bit;
    logic [19:0] pcm;
    logic pcm_valid;
    logic pcm_ovl;

    // run follows rst_n and en alone, so overload resets leave the filter running
    assign run = rst_n && en;
    assign dec_bit = force_bit ? forced_value : bit_out;

    dsm_model model (
        .clk(clk),
        .rst(rst),
        .vin(vin),
        .v(v),
        .y1(y1),
        .y2(y2)
    );

    dsm_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .bit_in(v),
        .rst(rst),
        .bit_out(bit_out),
        .ovl(ovl)
    );

    dsm_dec dec (
        .clk(clk),
        .rst_n(rst_n),
        .run(run),
        .bit_in(dec_bit),
        .ovl(ovl),
        .pcm(pcm),
        .pcm_valid(pcm_valid),
        .pcm_ovl(pcm_ovl)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // files
    string trace_path = "trace.txt";
    string records_path = "records.txt";
    int trace_file;
    int records_file;

    initial begin
        void'($value$plusargs("trace=%s", trace_path));
        void'($value$plusargs("records=%s", records_path));
        trace_file = $fopen(trace_path, "w");
        if (trace_file == 0) $fatal(1, "dsm_dec_tb: can't write %s", trace_path);
        records_file = $fopen(records_path, "w");
        if (records_file == 0) $fatal(1, "dsm_dec_tb: can't write %s", records_path);
    end

    // failures of the output timing
    int failures = 0;

    task automatic fail(input string detail);
        failures++;
        if (failures <= PRINT_LIMIT) $display("FAILED at %0.3f ns: %s", $realtime, detail);
    endtask

    // falling-edge trace
    // Each line holds the edge, rst_n (0 high since the last edge, 1 pulsed low, 2 low now), the
    // inputs that dsm_dec sampled on the edge and its outputs 1 ns later.
    int edge_count = 0;
    bit reset_pulsed = 1'b0;

    always @(negedge rst_n) reset_pulsed = 1'b1;

    always @(negedge clk) begin : trace
        logic sampled_run;
        logic sampled_bit;
        logic sampled_ovl;
        int reset_code;

        sampled_run = run;
        sampled_bit = dec_bit;
        sampled_ovl = ovl;
        reset_code = rst_n !== 1'b1 ? 2 : reset_pulsed ? 1 : 0;
        reset_pulsed = 1'b0;
        #1;
        $fwrite(trace_file, "%0d %0d %b %b %b %0d %b %b\n", edge_count, reset_code, sampled_run, sampled_bit,
                sampled_ovl, $signed(pcm), pcm_valid, pcm_ovl);
        edge_count++;
    end

    // output edges
    // pcm, pcm_valid and pcm_ovl may move only on a falling clk edge, or to zero when rst_n falls.
    realtime last_fall = -1.0;
    realtime last_reset = -1.0;

    always @(negedge clk) last_fall = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(pcm or pcm_valid or pcm_ovl) if ($realtime > 0.0)
        if (!($realtime == last_fall || ($realtime == last_reset && pcm === '0 && pcm_valid === 1'b0 && pcm_ovl === 1'b0)))
            fail($sformatf("outputs moved off the falling edge (pcm %0d, pcm_valid %b, pcm_ovl %b)",
                           $signed(pcm), pcm_valid, pcm_ovl));

    // modulator input
    // vin is set at each rising edge to its value at the sampling instant, the next falling edge.
    real dc = 0.0;
    real amplitude = 0.0;
    real tone_hz = 2000.0;
    int cycle = 0;

    always @(posedge clk) begin
        vin = dc + amplitude * $sin(2.0 * PI * tone_hz * (cycle + 0.5) * PERIOD * 1e-9);
        cycle++;
    end

    // stimulus, launched 10 ns after a rising edge
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #10;
    endtask

    task automatic record(input string name, input int count);
        $fwrite(records_file, "%s %0d %0d\n", name, edge_count, count);
        cycles(count);
    endtask

    task automatic tone(input real level, input real frequency);
        dc = 0.0;
        amplitude = level * FULL_SCALE;
        tone_hz = frequency;
    endtask

    task automatic level(input real value);
        amplitude = 0.0;
        dc = value * FULL_SCALE;
    endtask

    initial begin : stimulus
        // start from reset, a -6 dBFS tone at 2 kHz
        tone(0.5, 2000.0);
        cycles(8);
        rst_n = 1'b1;
        cycles(4096);
        record("tone_2k", 81920);

        // tones that fold onto 15 kHz
        tone(0.5, 65000.0);
        cycles(2048);
        record("tone_65k", 20480);
        tone(0.5, 305000.0);
        cycles(2048);
        record("tone_305k", 20480);

        // step into overload for 1 ms and back
        level(-0.5);
        cycles(4096);
        level(1.05);
        record("step_high", 5120);
        level(-0.5);
        record("step_low", 4096);

        // full-scale steps of the bitstream itself, which saturate pcm
        force_bit = 1'b1;
        forced_value = 1'b0;
        record("forced_low", 2048);
        forced_value = 1'b1;
        record("forced_high", 2048);
        forced_value = 1'b0;
        record("forced_return", 2048);
        force_bit = 1'b0;

        // en low for 100 cycles, then rst_n pulsed between clock edges
        level(0.25);
        cycles(1000);
        en = 1'b0;
        cycles(100);
        en = 1'b1;
        cycles(3000);
        #31.7 rst_n = 1'b0;
        #20.0 rst_n = 1'b1;
        cycles(3000);

        $fclose(records_file);
        $fclose(trace_file);
        $display("tb_failures = %0d", failures);
        $finish(0);
    end

endmodule
