// ---------------------------------------------------------------------------
// reset_tb.sv     unknown outputs of sar_control after power-down
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime CLOCK_HIGH = 8.333ns;
    localparam realtime CLOCK_LOW  = 8.334ns;

    logic       clk      = 1'b0;
    logic       en       = 1'b1;
    logic       decision = 1'b0;
    logic       track;
    logic [7:0] pre;
    logic       cmp_clk;
    logic [7:0] polp;
    logic [7:0] poln;
    logic [8:0] data;
    logic       valid;

    sar_control dut (.*);

    int          unknowns;
    int          checks;
    logic        armed        = 1'b0;
    int unsigned random_state = 32'd7;

    function automatic int unsigned random_word();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    task automatic count_unknowns(string when);
        logic [36:0] outputs = {track, pre, cmp_clk, polp, poln, data, valid};
        if (!armed)
            return;
        checks++;
        for (int i = 0; i < 37; i++) begin
            if ($isunknown(outputs[i])) begin
                unknowns++;
                if (unknowns <= 50)
                    $display("UNKNOWN at %0.3f ns, %s: output bit %0d of %b",
                             $realtime, when, i, outputs);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock, with a count just before and just after every edge
    // ------------------------------------------------------------------------

    initial begin
        forever begin
            #(CLOCK_LOW - 1ps);
            count_unknowns("before a rising edge");
            #(1ps);
            clk = 1'b1;
            #(1ps);
            count_unknowns("after a rising edge");
            #(CLOCK_HIGH - 2ps);
            count_unknowns("before a falling edge");
            #(1ps);
            clk = 1'b0;
            #(1ps);
            count_unknowns("after a falling edge");
        end
    end

    // comparator decisions at random times
    initial begin
        forever begin
            #((1 + random_word() % 20000) * 1ps);
            decision = random_word() % 2 == 1;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Every register starts unknown, and en first goes low mid-cycle. en
    // then rises at five clock phases and falls in the middle of frames.
    realtime rise_phase [5] = '{0.4ns, 4.1ns, 8.6ns, 12.9ns, 16.3ns};

    initial begin
        #(37.3ns);
        en = 1'b0;
        armed = 1'b1;
        #(1ps);
        count_unknowns("just after en fell");

        foreach (rise_phase[i]) begin
            #(50ns);
            @(posedge clk);
            #(rise_phase[i]);
            en = 1'b1;
            #((600 + random_word() % 600) * 1ns);
            en = 1'b0;
            #(1ps);
            count_unknowns("just after en fell");
        end
        #(100ns);

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
