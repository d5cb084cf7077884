// Decimation filter from the modulator's bitstream to 20-bit PCM at 80 kS/s, in the clk domain.
// A sinc^4 CIC stage decimates by 16 to 320 kHz, and one linear-phase FIR decimates by 4 and
// compensates the CIC's droop. The FIR is transposed: each CIC sample is multiplied into the
// partial sums of the words it belongs to, one tap a cycle on one shared multiplier, and a word
// is rounded and saturated into pcm as its last tap lands. Every register changes on the falling
// edge, as in dsm_ctrl.

`timescale 1ns / 1ps

module dsm_dec
    import dsm_dec_coefficients::*;
(
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic bit_in,
    input  logic ovl,
    output logic [19:0] pcm,
    output logic pcm_valid,
    output logic pcm_ovl
);

    localparam int PCM_WIDTH = 20;
    localparam int FRAME_CYCLES = CIC_RATIO * FIR_RATIO;
    localparam int PHASE_WIDTH = $clog2(FRAME_CYCLES);
    localparam int RING = (TAPS + FIR_RATIO - 1) / FIR_RATIO;
    localparam int SUM_WIDTH = ACCUMULATOR_WIDTH + 1;

    localparam logic [PHASE_WIDTH-1:0] LAST_PHASE = PHASE_WIDTH'(FRAME_CYCLES - 1);
    localparam logic [PHASE_WIDTH-1:0] START_PHASE = PHASE_WIDTH'(RING - 1);
    localparam logic signed [SUM_WIDTH-1:0] HALF = SUM_WIDTH'(1) <<< (SHIFT - 1);
    localparam logic signed [SUM_WIDTH-1:0] PCM_HIGH = SUM_WIDTH'(2 ** (PCM_WIDTH - 1) - 1);
    localparam logic signed [SUM_WIDTH-1:0] PCM_LOW = -PCM_HIGH;

    // run, synchronised
    // run comes from rst_n and en, which are asynchronous, and reaches every register below.
    logic [1:0] run_sync;
    logic running;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) run_sync <= '0;
        else run_sync <= {run_sync[0], run};
    end

    assign running = run_sync[1];

    // word frame
    // primed is set once the first frame after a start has passed, so its words hold samples.
    logic [PHASE_WIDTH-1:0] phase;
    logic primed;
    logic cic_sample;

    assign cic_sample = phase[$clog2(CIC_RATIO)-1:0] == '1;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            primed <= 1'b0;
        end else if (!running) begin
            phase <= '0;
            primed <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            if (phase == LAST_PHASE) primed <= 1'b1;
        end
    end

    // CIC integrators, one stage a cycle
    // They wrap, and the combs' difference is exact, because SAMPLE_WIDTH holds the CIC's output range.
    logic signed [SAMPLE_WIDTH-1:0] integrator [CIC_ORDER];
    logic signed [SAMPLE_WIDTH-1:0] step;

    assign step = bit_in ? SAMPLE_WIDTH'(1) : -SAMPLE_WIDTH'(1);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < CIC_ORDER; i++) integrator[i] <= '0;
        end else if (!running) begin
            for (int i = 0; i < CIC_ORDER; i++) integrator[i] <= '0;
        end else begin
            integrator[0] <= integrator[0] + step;
            for (int i = 1; i < CIC_ORDER; i++) integrator[i] <= integrator[i] + integrator[i-1];
        end
    end

    // CIC combs, once every CIC_RATIO cycles, into the sample register
    logic signed [SAMPLE_WIDTH-1:0] comb_delay [CIC_ORDER];
    logic signed [SAMPLE_WIDTH-1:0] comb [CIC_ORDER+1];
    logic signed [SAMPLE_WIDTH-1:0] sample;

    always_comb begin
        comb[0] = integrator[CIC_ORDER-1];
        for (int i = 0; i < CIC_ORDER; i++) comb[i+1] = comb[i] - comb_delay[i];
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < CIC_ORDER; i++) comb_delay[i] <= '0;
            sample <= '0;
        end else if (!running) begin
            for (int i = 0; i < CIC_ORDER; i++) comb_delay[i] <= '0;
            sample <= '0;
        end else if (cic_sample) begin
            for (int i = 0; i < CIC_ORDER; i++) comb_delay[i] <= comb[i];
            sample <= comb[CIC_ORDER];
        end
    end

    // FIR as a ring of partial sums, one for each word in progress
    // The ring turns every cycle, and a frame is one turn more than a whole number of turns, so on
    // phase p of frame G the head holds word G + (p mod RING). Each sample serves, in the RING cycles
    // after it arrives, every word that it belongs to: word w takes sample n through tap
    // FIR_RATIO w - 1 - n. Tap TAPS - 1 starts a word on phase RING - 1, and tap 0 ends it on phase 0.
    function automatic int tap_at(input int p);
        int tap;
        tap = FIR_RATIO * (p % RING) - p / CIC_RATIO;
        return (p % CIC_RATIO < RING && tap >= 0 && tap < TAPS) ? tap : -1;
    endfunction

    logic signed [ACCUMULATOR_WIDTH-1:0] ring [RING];
    logic signed [COEFFICIENT_WIDTH-1:0] weight;
    logic signed [COEFFICIENT_WIDTH+SAMPLE_WIDTH-1:0] product;
    logic signed [ACCUMULATOR_WIDTH-1:0] head;
    logic signed [ACCUMULATOR_WIDTH-1:0] sum;
    logic clear;
    int tap;

    // Phases with no tap multiply by zero. A word's partial sum starts from zero on phase RING - 1,
    // with tap TAPS - 1. In the first frame after a start, every partial sum passes the head before
    // that phase and is cleared as well.
    assign tap = tap_at(int'(phase));
    assign weight = tap < 0 ? COEFFICIENT_WIDTH'(0) : coefficient(tap);
    assign product = weight * sample;
    assign clear = phase == START_PHASE || (!primed && phase < START_PHASE);
    assign head = clear ? ACCUMULATOR_WIDTH'(0) : ring[0];
    assign sum = head + ACCUMULATOR_WIDTH'(product);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < RING; i++) ring[i] <= '0;
        end else begin
            for (int i = 0; i < RING - 1; i++) ring[i] <= ring[i+1];
            ring[RING-1] <= sum;
        end
    end

    // rounding and saturation of the word that tap 0 ends
    logic signed [SUM_WIDTH-1:0] rounded;
    logic signed [PCM_WIDTH-1:0] word;

    assign rounded = (SUM_WIDTH'(sum) + HALF) >>> SHIFT;
    assign word = rounded > PCM_HIGH ? PCM_HIGH[PCM_WIDTH-1:0]
                : rounded < PCM_LOW ? PCM_LOW[PCM_WIDTH-1:0]
                : rounded[PCM_WIDTH-1:0];

    // output word, with the overload seen since the last one
    logic overload_seen;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pcm <= '0;
            pcm_valid <= 1'b0;
            pcm_ovl <= 1'b0;
            overload_seen <= 1'b0;
        end else if (!running) begin
            pcm <= '0;
            pcm_valid <= 1'b0;
            pcm_ovl <= 1'b0;
            overload_seen <= 1'b0;
        end else if (phase == '0 && primed) begin
            pcm <= word;
            pcm_valid <= 1'b1;
            pcm_ovl <= overload_seen || ovl;
            overload_seen <= 1'b0;
        end else begin
            pcm_valid <= 1'b0;
            overload_seen <= overload_seen || ovl;
        end
    end

endmodule
