// Self-checking testbench of dsm_ctrl around the real-number modulator model

// Femtosecond precision keeps the half period of 97.65625 ns exact.
`timescale 1ns / 1fs

module dsm_ctrl_tb;

    localparam real PERIOD = 195.3125;
    localparam real FULL_SCALE = 0.4;
    localparam real PI = 3.14159265358979;
    localparam real TONE_HZ = 2000.0;
    localparam int HOLD_CYCLES = 4;
    localparam int RUN_LIMIT = 64;
    localparam int OVERLOAD_CYCLES = 2;
    localparam int OVERLOAD_PERIOD = RUN_LIMIT + OVERLOAD_CYCLES + HOLD_CYCLES;
    localparam int MAX_EDGES = 100000;
    localparam int PRINT_LIMIT = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic force_bit = 1'b0;
    logic forced_value = 1'b0;
    real vin = 0.0;

    logic rst;
    logic bit_out;
    logic ovl;
    logic v;
    real y1;
    real y2;
    logic bit_in;

    assign bit_in = force_bit ? forced_value : v;

    dsm_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .bit_in(bit_in),
        .rst(rst),
        .bit_out(bit_out),
        .ovl(ovl)
    );

    dsm_model model (
        .clk(clk),
        .rst(rst),
        .vin(vin),
        .v(v),
        .y1(y1),
        .y2(y2)
    );

    // clock, started after the asynchronous reset check
    initial begin
        #(2.0 * PERIOD);
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    // failure bookkeeping
    int failures = 0;
    string failed_names[$];
    int failed_counts[$];

    task automatic fail(input string name, input string detail);
        int index;

        failures++;
        index = -1;
        foreach (failed_names[i]) if (failed_names[i] == name) index = i;
        if (index < 0) begin
            failed_names.push_back(name);
            failed_counts.push_back(0);
            index = failed_names.size() - 1;
        end
        failed_counts[index]++;
        if (failed_counts[index] <= PRINT_LIMIT)
            $display("FAILED %s at %0.3f ns: %s", name, $realtime, detail);
        else if (failed_counts[index] == PRINT_LIMIT + 1)
            $display("FAILED %s: further failures of this check are counted only", name);
    endtask

    task automatic check(input bit condition, input string name, input string detail);
        if (!condition) fail(name, detail);
    endtask

    // falling-edge trace
    // Every falling edge records the bit that dsm_ctrl sampled, whether it was enabled, and its
    // outputs 1 ns later. The rules below judge each edge from this history.
    logic rst_trace[MAX_EDGES];
    logic ovl_trace[MAX_EDGES];
    logic bit_trace[MAX_EDGES];
    int edge_count = 0;
    int enabled_run = 0;
    int clear_run = 0;
    int same_run = 0;
    bit reset_pulsed = 1'b0;
    bit armed = 1'b0;

    always @(negedge rst_n) reset_pulsed = 1'b1;

    always @(negedge clk) begin : edge_rules
        logic sampled;
        bit enabled;
        bit expected_ovl;
        int k;

        sampled = bit_in;
        enabled = rst_n === 1'b1 && en === 1'b1 && !reset_pulsed;
        reset_pulsed = 1'b0;
        #1;
        k = edge_count;
        if (k >= MAX_EDGES) begin
            fail("trace_length", "the run is longer than the trace");
            $finish(0);
        end
        rst_trace[k] = rst;
        ovl_trace[k] = ovl;
        bit_trace[k] = sampled;

        enabled_run = enabled ? enabled_run + 1 : 0;
        same_run = (k > 0 && sampled === bit_trace[k-1]) ? same_run + 1 : 1;

        // reset entry and release
        if (rst_n !== 1'b1)
            check(rst === 1'b1, "rst_while_rst_n_low", "rst is not high");
        else if (en !== 1'b1)
            check(rst === 1'b1, "rst_while_en_low", "rst is not high");
        if (enabled_run >= 1 && enabled_run <= HOLD_CYCLES)
            check(rst === 1'b1, "reset_hold", $sformatf("rst low %0d edges after release", enabled_run));
        if (enabled_run == HOLD_CYCLES + 1)
            check(rst === 1'b0, "reset_hold", $sformatf("rst still high %0d edges after release", enabled_run));

        // retimed bit
        if (rst_n === 1'b1)
            check(bit_out === sampled, "bit_retiming",
                  $sformatf("bit_out %b after sampling %b", bit_out, sampled));

        // overload detection
        // ovl fires exactly when the last RUN_LIMIT sampled bits agree and rst has been low long
        // enough before them for the run counter to have started.
        expected_ovl = enabled && clear_run >= RUN_LIMIT + HOLD_CYCLES && same_run >= RUN_LIMIT;
        check(ovl === expected_ovl, "ovl_rule",
              $sformatf("ovl %b, expected %b (same bits %0d, rst low %0d edges)",
                        ovl, expected_ovl, same_run, clear_run));

        // overload reset shape
        if (k >= 1 && rst === 1'b1 && rst_trace[k-1] === 1'b0 && enabled)
            check(ovl === 1'b1, "rst_rise_without_ovl", "rst rose while enabled without ovl");
        if (ovl === 1'b1)
            check(rst === 1'b1, "overload_reset_width", "ovl without rst");
        if (k >= 1 && ovl_trace[k-1] === 1'b1) begin
            check(ovl === 1'b0, "ovl_width", "ovl high for two edges");
            if (enabled)
                check(rst === 1'b1, "overload_reset_width", "rst low on the second overload edge");
        end
        if (k >= 2 && ovl_trace[k-2] === 1'b1 && enabled && enabled_run > 2)
            check(rst === 1'b0, "overload_reset_width", "rst high on the third overload edge");

        clear_run = rst === 1'b0 ? clear_run + 1 : 0;
        edge_count = k + 1;
    end

    // output edges
    // rst, bit_out and ovl may move only on a falling clk edge, or at once when rst_n falls.
    realtime last_fall = -1.0;
    realtime last_reset = -1.0;

    always @(negedge clk) last_fall = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(rst) if (armed)
        check($realtime == last_fall || ($realtime == last_reset && rst === 1'b1),
              "rst_edge", $sformatf("rst moved to %b off the falling edge", rst));
    always @(bit_out) if (armed)
        check($realtime == last_fall || ($realtime == last_reset && bit_out === 1'b0),
              "bit_out_edge", $sformatf("bit_out moved to %b off the falling edge", bit_out));
    always @(ovl) if (armed)
        check($realtime == last_fall || ($realtime == last_reset && ovl === 1'b0),
              "ovl_edge", $sformatf("ovl moved to %b off the falling edge", ovl));

    always @(rst or rst_n) if (armed && rst_n === 1'b0)
        #0.01 check(rst === 1'b1, "rst_while_rst_n_low", "rst low while rst_n is low");

    // helpers over the trace
    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic int count_ovl(input int first, input int last);
        int count = 0;
        for (int k = first; k < last; k++) if (ovl_trace[k] === 1'b1) count++;
        return count;
    endfunction

    function automatic int count_rst_rises(input int first, input int last);
        int count = 0;
        for (int k = (first < 1 ? 1 : first); k < last; k++)
            if (rst_trace[k] === 1'b1 && rst_trace[k-1] === 1'b0) count++;
        return count;
    endfunction

    function automatic bit rst_high(input int first, input int last);
        for (int k = first; k < last; k++) if (rst_trace[k] !== 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit rst_low(input int first, input int last);
        for (int k = first; k < last; k++) if (rst_trace[k] !== 1'b0) return 1'b0;
        return 1'b1;
    endfunction

    function automatic real bit_mean(input int first, input int last);
        real sum = 0.0;
        for (int k = first; k < last; k++) sum += bit_trace[k] === 1'b1 ? 1.0 : -1.0;
        return sum / (last - first);
    endfunction

    function automatic int longest_run(input int first, input int last);
        int longest = 0;
        int current = 0;
        for (int k = first; k < last; k++) begin
            current = (k > first && bit_trace[k] === bit_trace[k-1]) ? current + 1 : 1;
            if (current > longest) longest = current;
        end
        return longest;
    endfunction

    // stimulus, launched 10 ns after a rising edge
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #10;
    endtask

    task automatic restart();
        en = 1'b0;
        cycles(2);
        en = 1'b1;
        cycles(1);
    endtask

    // release check: rst high on the HOLD_CYCLES edges after release and low on the next
    task automatic check_release(input int release_edge, input string name);
        check(rst_high(release_edge, release_edge + HOLD_CYCLES) && rst_trace[release_edge + HOLD_CYCLES] === 1'b0,
              name, $sformatf("rst does not fall on edge %0d after release", HOLD_CYCLES + 1));
    endtask

    task automatic forced_run(input logic value, input int length, input bit closing);
        forced_value = value;
        force_bit = 1'b1;
        cycles(length);
        if (closing) begin
            forced_value = !value;
            cycles(1);
        end
        force_bit = 1'b0;
    endtask

    task automatic overload(input real level, input string name);
        int start;
        int last;
        int previous;
        int count;
        int recovered;

        vin = level;
        start = edge_count;
        cycles(1000);
        last = edge_count;
        count = count_ovl(start, last);
        check(count_ovl(start, start + 300) > 0, {name, "_detected"}, "no ovl within 300 cycles");
        check(count == count_rst_rises(start, last), {name, "_one_reset_per_ovl"},
              $sformatf("%0d ovl pulses against %0d rst rises", count, count_rst_rises(start, last)));
        previous = -1;
        for (int k = start; k < last; k++) if (ovl_trace[k] === 1'b1) begin
            check(rst_trace[k-1] === 1'b0 && rst_high(k, k + OVERLOAD_CYCLES) &&
                  rst_trace[k + OVERLOAD_CYCLES] === 1'b0,
                  {name, "_two_cycle_reset"}, $sformatf("rst around the ovl of edge %0d", k));
            if (previous >= 0)
                check(k - previous == OVERLOAD_PERIOD, {name, "_period"},
                      $sformatf("ovl pulses %0d edges apart at edge %0d", k - previous, k));
            previous = k;
        end

        // back into range
        vin = 0.5 * FULL_SCALE;
        recovered = edge_count;
        cycles(OVERLOAD_PERIOD + 4096);
        check(count_ovl(recovered, recovered + OVERLOAD_PERIOD) <= 1 &&
              count_ovl(recovered + OVERLOAD_PERIOD, edge_count) == 0,
              {name, "_recovery"}, "ovl after the input returned to half scale");
        check(rst_low(recovered + OVERLOAD_PERIOD, edge_count), {name, "_recovery"},
              "rst after the input returned to half scale");
        check(magnitude(bit_mean(edge_count - 4096, edge_count) - 0.5) < 0.01, {name, "_recovery_tracking"},
              $sformatf("bit mean %0.4f at half scale", bit_mean(edge_count - 4096, edge_count)));
    endtask

    initial begin : stimulus
        int first;
        int release_edge;
        int drop_edge;

        // asynchronous entry with the clock stopped
        #10 rst_n = 1'b0;
        #10 armed = 1'b1;
        check(rst === 1'b1 && ovl === 1'b0 && bit_out === 1'b0, "reset_async_entry",
              $sformatf("rst %b ovl %b bit_out %b with rst_n low and no clock", rst, ovl, bit_out));
        en = 1'b1;

        // 64 cycles of rst_n low with a constant bit
        cycles(1);
        first = edge_count;
        cycles(64);
        check(rst_high(first, edge_count), "reset_entry", "rst low while rst_n is low");
        check(longest_run(first, edge_count) == edge_count - first, "bench_constant_bit",
              "the model does not hold its bit in reset");
        rst_n = 1'b1;
        release_edge = edge_count;
        cycles(400);
        check_release(release_edge, "reset_release");
        check(count_ovl(first, edge_count) == 0, "reset_no_ovl", "ovl after a long reset");
        check(magnitude(bit_mean(release_edge + 16, edge_count)) < 0.05, "conversion_starts",
              $sformatf("bit mean %0.4f at zero input", bit_mean(release_edge + 16, edge_count)));

        // rst_n dropped off the clock edges while converting
        #23.4 rst_n = 1'b0;
        first = edge_count;
        cycles(10);
        check(rst_high(first, edge_count), "reset_entry", "rst low while rst_n is low");
        #17.1 rst_n = 1'b1;
        release_edge = edge_count;
        cycles(200);
        check_release(release_edge, "reset_release_mid_run");

        // en low for longer than a run, then a single sampled edge
        vin = 0.5 * FULL_SCALE;
        cycles(500);
        en = 1'b0;
        drop_edge = edge_count;
        cycles(100);
        check(rst_high(drop_edge, edge_count), "en_low_holds_rst", "rst low while en is low");
        en = 1'b1;
        release_edge = edge_count;
        cycles(400);
        check_release(release_edge, "en_release");
        check(count_ovl(drop_edge, edge_count) == 0, "en_no_ovl", "ovl around en low");
        check(rst_low(release_edge + HOLD_CYCLES, edge_count), "en_resume", "rst after en returned");
        check(magnitude(bit_mean(release_edge + 100, edge_count) - 0.5) < 0.02, "en_resume_conversion",
              $sformatf("bit mean %0.4f at half scale", bit_mean(release_edge + 100, edge_count)));
        en = 1'b0;
        drop_edge = edge_count;
        cycles(1);
        en = 1'b1;
        cycles(200);
        check(rst_trace[drop_edge] === 1'b1, "en_single_edge", "rst not raised by one edge of en low");
        check_release(drop_edge + 1, "en_single_edge");

        // 0.9 of full scale, DC either way and a tone
        restart();
        vin = 0.9 * FULL_SCALE;
        first = edge_count;
        cycles(8192);
        check(count_ovl(first, edge_count) == 0, "no_ovl_dc_positive", "ovl at +0.9 of full scale");
        $display("note: longest run %0d bits at +0.9 of full scale DC", longest_run(first, edge_count));
        restart();
        vin = -0.9 * FULL_SCALE;
        first = edge_count;
        cycles(8192);
        check(count_ovl(first, edge_count) == 0, "no_ovl_dc_negative", "ovl at -0.9 of full scale");
        $display("note: longest run %0d bits at -0.9 of full scale DC", longest_run(first, edge_count));
        restart();
        first = edge_count;
        for (int n = 0; n < 10240; n++) begin
            vin = 0.9 * FULL_SCALE * $sin(2.0 * PI * TONE_HZ * n * PERIOD * 1e-9);
            cycles(1);
        end
        check(count_ovl(first, edge_count) == 0, "no_ovl_tone", "ovl with a 0.9 of full scale tone");
        $display("note: longest run %0d bits with a 0.9 of full scale tone", longest_run(first, edge_count));

        // overload at 1.05 of full scale, from a running conversion at zero
        vin = 0.0;
        restart();
        cycles(500);
        overload(1.05 * FULL_SCALE, "overload_positive");
        vin = 0.0;
        cycles(500);
        overload(-1.05 * FULL_SCALE, "overload_negative");

        // 70 identical bits while converting, zeros then ones
        vin = 0.0;
        cycles(500);
        for (int level = 0; level < 2; level++) begin
            first = edge_count;
            forced_run(level[0], 70, 1'b0);
            cycles(200);
            check(count_ovl(first, edge_count) == 1,
                  $sformatf("forced_70_%s_one_ovl", level ? "ones" : "zeros"),
                  $sformatf("%0d ovl pulses", count_ovl(first, edge_count)));
            check(count_rst_rises(first, edge_count) == 1,
                  $sformatf("forced_70_%s_one_reset", level ? "ones" : "zeros"),
                  $sformatf("%0d rst rises", count_rst_rises(first, edge_count)));
            cycles(300);
        end

        // run length boundary, a closed run of 63 and one of 64
        first = edge_count;
        forced_run(!bit_trace[edge_count - 1], 63, 1'b1);
        cycles(100);
        check(count_ovl(first, edge_count) == 0, "run_63_no_ovl",
              $sformatf("%0d ovl pulses", count_ovl(first, edge_count)));
        cycles(300);
        first = edge_count;
        forced_run(!bit_trace[edge_count - 1], 64, 1'b1);
        cycles(100);
        check(count_ovl(first, edge_count) == 1 && ovl_trace[first + RUN_LIMIT - 1] === 1'b1,
              "run_64_ovl", $sformatf("%0d ovl pulses", count_ovl(first, edge_count)));

        // en dropped inside an overload reset
        cycles(300);
        forced_value = 1'b1;
        force_bit = 1'b1;
        first = edge_count;
        while (count_ovl(first, edge_count) == 0 && edge_count - first < 2 * RUN_LIMIT) cycles(1);
        force_bit = 1'b0;
        check(count_ovl(first, edge_count) == 1, "en_during_overload", "no ovl from a forced run");
        en = 1'b0;
        cycles(3);
        en = 1'b1;
        release_edge = edge_count;
        cycles(200);
        check_release(release_edge, "en_during_overload");

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
