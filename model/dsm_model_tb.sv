// Runs the model with the whole-modulator bench's clock, reset and record

`timescale 1ns / 1fs

module dsm_model_tb;

    localparam real TCLK = 195.3125;
    localparam real A1 = 0.25;
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real vin = 0.0;
    logic v;
    real y1, y2;

    // run settings
    int first = 16;
    int samples = 5120;
    int release_cycle = 10;
    real amplitude = 0.0;
    real tone_hz = 2000.0;
    real dc = 0.0;
    real perturbation_uv = 0.0;
    int perturbation_seed = 1;
    string bits_path = "";

    int bits_file = 0;
    int cycle = 0;
    int run_length = 0;
    int longest_run = 0;
    int ones = 0;
    logic last_bit;
    real feedback_total = 0.0;
    real y1_start, y1_end;
    real y1_peak = 0.0;
    real y2_peak = 0.0;

    dsm_model dut (.clk(clk), .rst(rst), .vin(vin), .v(v), .y1(y1), .y2(y2));

    initial begin
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("release=%d", release_cycle));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("perturbation_uv=%f", perturbation_uv));
        void'($value$plusargs("perturbation_seed=%d", perturbation_seed));
        void'($value$plusargs("bits=%s", bits_path));
        if (bits_path != "") begin
            bits_file = $fopen(bits_path, "w");
            if (bits_file == 0) $fatal(1, "dsm_model_tb: can't write %s", bits_path);
        end
    end

    // clock: cycle n rises at n tclk
    initial begin
        forever begin
            clk = 1'b1;
            #(TCLK / 2.0);
            clk = 1'b0;
            #(TCLK / 2.0);
        end
    end

    // reset released on the falling clk edge of the release cycle
    initial begin
        #((release_cycle + 0.5) * TCLK);
        rst = 1'b0;
    end

    // Input held through phase 1 at its value at the sampling instant, the falling clk edge. A
    // perturbation far below the noise draws another record of the same circuit, because the loop
    // is chaotic.
    always @(posedge clk) begin
        vin = dc + amplitude * $sin(2.0 * PI * tone_hz * (cycle + 0.5) * TCLK * 1e-9);
        if (perturbation_uv != 0.0)
            vin += perturbation_uv * 1e-12 * $dist_normal(perturbation_seed, 0, 1000000);
    end

    // y1 in phase 1 and bit late in the cycle, as the transistor benches read them
    always @(posedge clk) begin
        #90;
        if (cycle == first) y1_start = y1;
        if (cycle == first + samples) begin
            y1_end = y1;
            report();
            $finish;
        end
        #60;
        if (cycle >= first) begin
            if ($abs(y1) > y1_peak) y1_peak = $abs(y1);
            if ($abs(y2) > y2_peak) y2_peak = $abs(y2);
            feedback_total += v ? dut.reference_high_v : dut.reference_low_v;
            if (v) ones++;
            if (cycle > first && v === last_bit) run_length++;
            else run_length = 1;
            if (run_length > longest_run) longest_run = run_length;
            last_bit = v;
            if (bits_file != 0) $fwrite(bits_file, "%.9e %0d\n", (cycle * TCLK + 150.0) * 1e-9, v);
        end
        cycle++;
    end

    task automatic report();
        real estimate;
        estimate = feedback_total / samples + (y1_end - y1_start) / (A1 * samples);
        if (bits_file != 0) $fclose(bits_file);
        $display("estimate_v = %.9f", estimate);
        $display("ones = %0d", ones);
        $display("longest_run = %0d", longest_run);
        $display("y1_peak_v = %.6f", y1_peak);
        $display("y2_peak_v = %.6f", y2_peak);
    endtask

endmodule
