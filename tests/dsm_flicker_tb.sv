// Writes the model's flicker sequence alone, one sample a clock cycle in uV

`timescale 1ns / 1ps

module dsm_flicker_tb;

    real level_uv_rms = 10.0;
    int cycles = 1048576;
    integer seed = 1;
    string path = "flicker.txt";

    dsm_flicker flicker ();

    initial begin
        integer file;
        real sample;

        void'($value$plusargs("level_uv=%f", level_uv_rms));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("out=%s", path));
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "dsm_flicker_tb: can't write %s", path);

        flicker.start(level_uv_rms, seed);
        repeat (cycles) begin
            flicker.step(seed, sample);
            $fwrite(file, "%.6e\n", 1e6 * sample);
        end
        $fclose(file);
        $finish;
    end

endmodule
