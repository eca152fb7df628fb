// ---------------------------------------------------------------------------
// sar_control.sv     SAR frame sequencer and result register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_control (
    input  logic       clk,
    input  logic       en,
    input  logic       decision,
    output logic       track,
    output logic [7:0] pre,
    output logic       cmp_clk,
    output logic [7:0] polp,
    output logic [7:0] poln,
    output logic [8:0] data,
    output logic       valid
);

    localparam logic [3:0] FRAME_CYCLES = 4'd12;

    logic       enable_meta;
    logic       enable_sync;
    logic [3:0] cycles_left;
    logic       running;
    logic       last_cycle;
    logic       frame_start;
    logic       sample_early;
    logic       compare_window;
    logic       result_clk;

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------

    // en releases every clear asynchronously. Only enable_meta can see it
    // change near a clock edge, because every other register keeps its
    // cleared value until enable_sync rises.
    //
    // The first stage takes the falling edge. It then has half a cycle to
    // settle, and the sampling instant falls 75 to 91.7 ns after en at any
    // phase; with both stages on the rising edge it fell 83.3 to 100 ns
    // after en, and the switch drivers pushed the worst phase past 100 ns.
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            enable_meta <= 1'b0;
        else
            enable_meta <= 1'b1;
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            enable_sync <= 1'b0;
        else
            enable_sync <= enable_meta;
    end

    // ------------------------------------------------------------------------
    // Frame counter
    // ------------------------------------------------------------------------

    // cycles_left is 12 in cycle 0 and 1 in cycle 11, so cycle c has
    // 12 - c left. Zero is the idle state before the first frame.
    assign running    = cycles_left != 4'd0;
    assign last_cycle = cycles_left == 4'd1;

    // The first frame starts on the edge after enable_sync rises
    assign frame_start = running ? last_cycle : enable_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            cycles_left <= 4'd0;
        else if (frame_start)
            cycles_left <= FRAME_CYCLES;
        else if (running)
            cycles_left <= cycles_left - 4'd1;
    end

    // ------------------------------------------------------------------------
    // Track, mid-cycle 0 to start of cycle 3
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            sample_early <= 1'b0;
        else
            sample_early <= frame_start || cycles_left > 4'd10;
    end

    // pre[7] is high from mid-cycle 0 to mid-cycle 3, so it serves as the
    // late half of the window. It rises on the falling edge and sample_early
    // falls on the rising edge, so the two inputs never change together and
    // the output cannot glitch.
    assign track = sample_early & pre[7];

    // ------------------------------------------------------------------------
    // Precharge of bit k, mid-cycle 0 to mid-cycle 10 - k
    // ------------------------------------------------------------------------

    // Both plates of bit k stay at their precharge voltages after the
    // sampling instant and are released half a cycle before the bit
    // connects. Leakage into a floating plate would reach one side of the
    // comparator when the bit connects.
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            pre <= '0;
        end else begin
            for (int k = 0; k < 8; k++)
                pre[k] <= cycles_left > 4'(k + 2);
        end
    end

    // ------------------------------------------------------------------------
    // Comparator clock, second half of cycles 3 to 11
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            compare_window <= 1'b0;
        else
            compare_window <= cycles_left >= 4'd2 && cycles_left <= 4'd10;
    end

    // The window only changes just after a rising edge, while ~clk is low.
    assign cmp_clk = ~clk & compare_window;

    // ------------------------------------------------------------------------
    // Polarity switches
    // ------------------------------------------------------------------------

    // Capacitor k is connected on the edge that registers b(k+1), which
    // starts cycle 11 - k. poln and polp then hold b8..b1 and its complement.
    //
    // Each half of the array gets a clock only on its four loads and on the
    // clear that starts the next frame. The first frame after wake-up finds
    // them cleared by en, so its start needs no clock here.
    for (genvar half = 0; half < 2; half++) begin : polarity
        localparam int LOW = 4 * half;

        logic       half_enable;
        logic       half_clk;
        logic [3:0] half_poln;
        logic [3:0] half_polp;

        assign half_enable = last_cycle ||
                             (cycles_left >= 4'(LOW + 2) && cycles_left <= 4'(LOW + 5));

        clock_gate gate (
            .clk       (clk),
            .enable    (half_enable),
            .gated_clk (half_clk)
        );

        always_ff @(posedge half_clk or negedge en) begin
            if (!en) begin
                half_poln <= '0;
                half_polp <= '0;
            end else if (last_cycle) begin
                half_poln <= '0;
                half_polp <= '0;
            end else begin
                for (int k = 0; k < 4; k++) begin
                    if (cycles_left == 4'(LOW + k + 2)) begin
                        half_poln[k] <= decision;
                        half_polp[k] <= ~decision;
                    end
                end
            end
        end

        assign poln[LOW +: 4] = half_poln;
        assign polp[LOW +: 4] = half_polp;
    end

    // ------------------------------------------------------------------------
    // Result and strobe
    // ------------------------------------------------------------------------

    // Only a whole frame loads data, so the first frame after wake-up gives
    // no word. b8..b1 are taken from poln on the edge that clears it.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            valid <= 1'b0;
        else
            valid <= last_cycle;
    end

    clock_gate result_gate (
        .clk       (clk),
        .enable    (last_cycle),
        .gated_clk (result_clk)
    );

    always_ff @(posedge result_clk or negedge en) begin
        if (!en)
            data <= '0;
        else
            data <= {poln, decision};
    end

endmodule
