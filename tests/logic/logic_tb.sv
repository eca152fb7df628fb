// ---------------------------------------------------------------------------
// logic_tb.sv     sar_control around a charge-sharing converter model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam real     SAMPLING_CU      = 640.0;
    localparam real     VREF             = 1.0;
    localparam real     LSB              = 1.6 * VREF / 512.0;
    localparam realtime CLOCK_HIGH       = 8.333ns;
    localparam realtime CLOCK_LOW        = 8.334ns;
    localparam realtime COMPARATOR_DELAY = 3ns;
    localparam realtime WAKE_MIN         = 75ns;
    localparam realtime WAKE_MAX         = 91.7ns;
    localparam realtime TIME_LIMIT       = 1ms;
    localparam int      PRINT_LIMIT      = 500;

    logic       clk      = 1'b0;
    logic       en       = 1'b0;
    logic       decision = 1'b0;
    logic       track;
    logic [7:0] pre;
    logic       cmp_clk;
    logic [7:0] polp;
    logic [7:0] poln;
    logic [8:0] data;
    logic       valid;

    sar_control dut (.*);

    // ------------------------------------------------------------------------
    // Failure log
    // ------------------------------------------------------------------------

    int failures;
    int samples_checked;
    int codes_checked;
    int wakeups_checked;
    int cut_conversions;

    task automatic fail(string what);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Converter model
    // ------------------------------------------------------------------------

    real        vin_diff;
    real        held;
    real        bit_charge [8];
    logic [7:0] polp_last = '0;
    logic [7:0] poln_last = '0;

    function automatic real bit_cu(int k);
        return real'(1 << k);
    endfunction

    // charge in Cu V, capacitance in Cu
    function automatic real residue_of(real vd, real bit_sum, real connected_cu);
        return (SAMPLING_CU * vd - bit_sum) / (SAMPLING_CU + 2.0 * connected_cu);
    endfunction

    function automatic real residue();
        real bit_sum      = 0.0;
        real connected_cu = 0.0;
        for (int k = 0; k < 8; k++) begin
            if (polp_last[k] || poln_last[k]) begin
                bit_sum      += bit_charge[k];
                connected_cu += bit_cu(k);
            end
        end
        return residue_of(held, bit_sum, connected_cu);
    endfunction

    // A bit connected through poln, after a decision of 1, lowers P - N
    always @(polp or poln) begin
        for (int k = 0; k < 8; k++) begin
            if (poln[k] && !poln_last[k])
                bit_charge[k] = 2.0 * bit_cu(k) * VREF;
            if (polp[k] && !polp_last[k])
                bit_charge[k] = -2.0 * bit_cu(k) * VREF;
        end
        polp_last = polp;
        poln_last = poln;
    end

    always @(posedge cmp_clk) begin
        automatic logic result = residue() > 0.0;
        #(COMPARATOR_DELAY);
        decision = result;
    end

    // ------------------------------------------------------------------------
    // Ideal reference
    // ------------------------------------------------------------------------

    function automatic int ideal_code(real vd);
        int code = int'($floor(vd / LSB)) + 256;
        if (code < 0)
            code = 0;
        if (code > 511)
            code = 511;
        return code;
    endfunction

    // thresholds lie at whole LSB from -255 to 255
    function automatic bit on_threshold(real vd);
        real steps = vd / LSB;
        if (steps < -255.5 || steps > 255.5)
            return 1'b0;
        return steps - $floor(steps) < 1e-6 || $ceil(steps) - steps < 1e-6;
    endfunction

    // the same charge sharing, stepped without the logic
    function automatic int model_code(real vd);
        real bit_sum      = 0.0;
        real connected_cu = 0.0;
        int  code;
        logic last = residue_of(vd, 0.0, 0.0) > 0.0;
        code = int'(last) << 8;
        for (int k = 7; k >= 0; k--) begin
            bit_sum      += (last ? 2.0 : -2.0) * bit_cu(k) * VREF;
            connected_cu += bit_cu(k);
            last          = residue_of(vd, bit_sum, connected_cu) > 0.0;
            code         |= int'(last) << k;
        end
        return code;
    endfunction

    task automatic check_input(real vd);
        if (on_threshold(vd))
            fail($sformatf("input %0.9f V lies on a code threshold", vd));
        if (model_code(vd) != ideal_code(vd))
            fail($sformatf("model gives code %0d for %0.6f V, reference %0d",
                           model_code(vd), vd, ideal_code(vd)));
    endtask

    // ------------------------------------------------------------------------
    // Inputs and conversions in flight
    // ------------------------------------------------------------------------

    real     inputs [$];
    real     sampled_input [$];
    realtime sampled_at [$];
    int      unsigned random_state = 32'd20261220;

    function automatic real uniform(real low, real high);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return low + (high - low) * real'(random_state) / 4294967296.0;
    endfunction

    function automatic real random_input();
        real vd;
        do
            vd = uniform(-0.9, 0.9);
        while (on_threshold(vd));
        return vd;
    endfunction

    function automatic real next_input();
        if (inputs.size() != 0)
            return inputs.pop_front();
        return random_input();
    endfunction

    // ------------------------------------------------------------------------
    // Sampling instant and wake-up delay
    // ------------------------------------------------------------------------

    realtime    en_rose_at;
    realtime    en_rose_phase;
    realtime    last_rise;
    logic       waking = 1'b0;
    logic [3:0] wake_quarters = '0;

    always @(posedge en) begin
        en_rose_at    = $realtime;
        en_rose_phase = $realtime - last_rise;
        waking        = 1'b1;
    end

    // track also falls when en clears it, which samples nothing
    always @(negedge track) begin
        if (en) begin
            held = vin_diff;
            sampled_input.push_back(held);
            sampled_at.push_back($realtime);
            check_input(held);
            vin_diff = next_input();
            if (waking) begin
                waking = 1'b0;
                wakeups_checked++;
                wake_quarters[int'($floor(4.0 * en_rose_phase / (CLOCK_HIGH + CLOCK_LOW)))] = 1'b1;
                if ($realtime - en_rose_at < WAKE_MIN || $realtime - en_rose_at > WAKE_MAX)
                    fail($sformatf("first sampling instant %0.3f ns after en rose",
                                   $realtime - en_rose_at));
            end
        end
    end

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------

    always @(posedge valid) begin
        #(1ps);
        codes_checked++;
        if (sampled_input.size() == 0) begin
            fail($sformatf("valid with data %0d and no sampling instant since en rose", data));
        end else begin
            automatic real     vd = sampled_input.pop_front();
            automatic realtime at = sampled_at.pop_front();
            if (data !== 9'(ideal_code(vd)))
                fail($sformatf("code %0d for %0.6f V sampled at %0.3f ns, expected %0d",
                               data, vd, at, ideal_code(vd)));
            if (sampled_input.size() != 0)
                fail($sformatf("%0d more sampling instants than words",
                               sampled_input.size()));
        end
    end

    // ------------------------------------------------------------------------
    // Reference frame
    // ------------------------------------------------------------------------

    // en is taken by a falling edge, then a rising edge, and the first
    // frame starts on the rising edge after that. ref_cycle is -1 while
    // no frame runs.
    logic       ref_meta  = 1'b0;
    logic       ref_sync  = 1'b0;
    int         ref_cycle = -1;
    int         ref_frame = 0;
    logic [7:0] ref_polp  = '0;
    logic [7:0] ref_poln  = '0;
    logic [8:0] ref_bits  = '0;
    logic [8:0] ref_data  = '0;
    logic       ref_valid = 1'b0;
    logic       armed     = 1'b0;

    event rose;

    always @(negedge en) begin
        if (sampled_input.size() != 0)
            cut_conversions++;
        sampled_input.delete();
        sampled_at.delete();
        if (waking && $realtime - en_rose_at > WAKE_MAX)
            fail("no sampling instant within 91.7 ns of en rising");
        waking    = 1'b0;
        ref_meta  = 1'b0;
        ref_sync  = 1'b0;
        ref_cycle = -1;
        ref_frame = 0;
        ref_polp  = '0;
        ref_poln  = '0;
        ref_data  = '0;
        ref_valid = 1'b0;
        #(1ps);
        check_invariants("just after en fell");
    end

    task automatic reference_rise();
        if (!en)
            return;
        if (ref_cycle >= 0) begin
            ref_cycle = ref_cycle == 11 ? 0 : ref_cycle + 1;
        end else if (ref_sync) begin
            ref_cycle = 0;
            ref_frame = -1;
        end
        ref_sync = ref_meta;

        // b8..b1 connect bits 7..0 at the start of cycles 4..11, b0 ends the frame
        if (ref_cycle >= 4) begin
            ref_bits[12 - ref_cycle] = decision;
            ref_poln[11 - ref_cycle] = decision;
            ref_polp[11 - ref_cycle] = ~decision;
        end
        if (ref_cycle == 0) begin
            ref_frame++;
            ref_polp = '0;
            ref_poln = '0;
            if (ref_frame > 0) begin
                ref_bits[0] = decision;
                ref_data    = ref_bits;
            end
        end
        ref_valid = ref_cycle == 0 && ref_frame > 0;
    endtask

    task automatic reference_fall();
        if (en)
            ref_meta = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------------

    function automatic string place(logic second);
        if (!en)
            return "en low";
        if (ref_cycle < 0)
            return "before the first frame";
        if (second)
            return $sformatf("cycle %0d, second half", ref_cycle);
        return $sformatf("cycle %0d, first half", ref_cycle);
    endfunction

    task automatic compare(string name, logic [8:0] got, logic [8:0] want, logic second);
        if (got !== want)
            fail($sformatf("%s: %s %0h, expected %0h", place(second), name, got, want));
    endtask

    task automatic check_invariants(string when);
        if (!armed)
            return;
        for (int k = 0; k < 8; k++) begin
            if (polp[k] && poln[k])
                fail($sformatf("%s: polp[%0d] and poln[%0d] both high", when, k, k));
            if ((polp[k] || poln[k]) && (pre[k] || track))
                fail($sformatf("%s: bit %0d connected while pre[%0d] %0b, track %0b",
                               when, k, k, pre[k], track));
        end
        if (!en && {track, pre, cmp_clk, polp, poln, data, valid} !== '0)
            fail($sformatf("%s: outputs not low with en low", when));
    endtask

    // second: the sample ends the second half of cycle ref_cycle
    task automatic check_outputs(logic second);
        logic       want_track;
        logic [7:0] want_pre;
        logic       want_cmp;
        int         c = ref_cycle;

        if (!en)
            armed = 1'b1;
        if (!armed)
            return;
        samples_checked++;
        check_invariants(place(second));

        if (!en || c < 0) begin
            want_track = 1'b0;
            want_pre   = '0;
            want_cmp   = 1'b0;
        end else begin
            want_track = (c == 0 && second) || c == 1 || c == 2;
            for (int k = 0; k < 8; k++)
                want_pre[k] = (c == 0 && second) || (c >= 1 && c <= 9 - k) ||
                              (c == 10 - k && !second);
            want_cmp = second && c >= 3;
        end

        compare("track", 9'(track), 9'(want_track), second);
        compare("pre", 9'(pre), 9'(want_pre), second);
        compare("cmp_clk", 9'(cmp_clk), 9'(want_cmp), second);
        compare("polp", 9'(polp), 9'(ref_polp), second);
        compare("poln", 9'(poln), 9'(ref_poln), second);
        compare("data", data, ref_data, second);
        compare("valid", 9'(valid), 9'(ref_valid), second);

        if (waking && $realtime - en_rose_at > WAKE_MAX) begin
            fail("no sampling instant within 91.7 ns of en rising");
            waking = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock, with a check just before every edge
    // ------------------------------------------------------------------------

    initial begin
        forever begin
            #(CLOCK_LOW - 2ps);
            check_outputs(1'b1);
            #(1ps);
            clk = 1'b1;
            last_rise = $realtime;
            reference_rise();
            -> rose;
            #(1ps);
            if (ref_cycle == 0 && (polp | poln) != '0)
                fail("a polarity switch closed at the start of cycle 0");
            check_invariants("just after a rising edge");
            #(CLOCK_HIGH - 2ps);
            check_outputs(1'b0);
            #(1ps);
            clk = 1'b0;
            reference_fall();
            #(1ps);
            check_invariants("just after a falling edge");
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic wait_cycle(int cycle);
        do
            @(rose);
        while (ref_cycle != cycle);
    endtask

    task automatic wait_frames(int count);
        repeat (count)
            wait_cycle(0);
    endtask

    // en falls at a phase of a frame cycle, and rises at a phase after a
    // number of rising edges (none: a pulse of rise_phase)
    task automatic power_down(int cycle, realtime fall_phase, int edges_low,
                              realtime rise_phase, real input_after);
        wait_cycle(cycle);
        #(fall_phase);
        en = 1'b0;
        vin_diff = input_after;
        if (edges_low > 0)
            repeat (edges_low)
                @(rose);
        #(rise_phase);
        en = 1'b1;
    endtask

    // phase after a rising edge, clear of both edges by at least 50 ps
    function automatic realtime random_phase();
        realtime phase;
        do
            phase = uniform(0.05, 16.617) * 1ns;
        while (phase > CLOCK_HIGH - 50ps && phase < CLOCK_HIGH + 50ps);
        return phase;
    endfunction

    task automatic checks();
        realtime rise_phase [8] = '{0.3ns, 2.5ns, 5.0ns, 7.9ns, 8.7ns, 11.0ns, 14.0ns, 16.4ns};
        realtime fall_phase [8] = '{1.0ns, 12.0ns, 4.0ns, 9.0ns, 0.5ns, 15.0ns, 6.0ns, 10.5ns};
        int      fall_cycle [8] = '{5, 11, 0, 2, 3, 8, 1, 10};
        int      edges_low  [8] = '{3, 1, 20, 0, 6, 2, 40, 1};

        // ends, mid-scale and the major carries
        real fixed [$] = '{ 1.0, -1.0, 0.85, -0.85, 255.5 * LSB, -255.5 * LSB,
                            254.5 * LSB, -254.5 * LSB, 0.5 * LSB, -0.5 * LSB,
                            1e-6, -1e-6, 1.5 * LSB, -1.5 * LSB,
                            127.5 * LSB, 128.5 * LSB, -127.5 * LSB, -128.5 * LSB,
                            63.5 * LSB, 64.5 * LSB, -63.5 * LSB, -64.5 * LSB,
                            191.5 * LSB, 192.5 * LSB, -191.5 * LSB, -192.5 * LSB,
                            31.5 * LSB, -32.5 * LSB, 15.5 * LSB, -16.5 * LSB,
                            7.5 * LSB, -8.5 * LSB, 3.5 * LSB, -4.5 * LSB };

        foreach (fixed[i])
            inputs.push_back(fixed[i]);
        repeat (30)
            inputs.push_back(random_input());

        // wake-up, then every input once
        vin_diff = 0.3001;
        #(100ns);
        en = 1'b1;
        wait_frames(inputs.size() + 3);

        // power-down at eight frame positions, waking at eight clock phases,
        // each time with the input moved across the range
        for (int i = 0; i < 8; i++) begin
            automatic real level = i % 2 == 0 ? 0.95 : -0.95;
            inputs.push_back(level);
            inputs.push_back(level);
            wait_frames(3);
            power_down(fall_cycle[i], fall_phase[i], edges_low[i], rise_phase[i], -level);
            wait_frames(3);
        end

        // woken and powered down again before the first sampling instant
        wait_cycle(6);
        #(3ns);
        en = 1'b0;
        #(40ns);
        en = 1'b1;
        #(50ns);
        en = 1'b0;
        #(30ns);
        en = 1'b1;
        wait_frames(3);

        // random inputs, with power-downs at random times and phases
        for (int i = 0; i < 40; i++) begin
            wait_frames(1 + int'(uniform(0.0, 10.0)));
            power_down(int'(uniform(0.0, 11.0)), random_phase(),
                       int'(uniform(0.0, 30.0)), random_phase(), random_input());
        end
        wait_frames(4);

        if (wake_quarters != 4'hf)
            fail($sformatf("wake-ups measured in quarters %b of the clock cycle only", wake_quarters));
    endtask

    // about 20 us of conversions of a slow sine, one power-down in a
    // conversion, and a second wake-up
    task automatic activity();
        for (int i = 0; i < 100; i++)
            inputs.push_back(0.75 * $sin(2.0 * 3.14159265358979 * real'(i) * 7.0 / 100.0) + 0.1 * LSB);
        vin_diff = 0.5 * LSB;
        #(100ns);
        en = 1'b1;
        wait_frames(100);
        power_down(6, 2.0ns, 60, 5.0ns, -0.4 + 0.5 * LSB);
        wait_frames(12);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    task automatic report();
        if (failures > PRINT_LIMIT)
            $display("%0d further failures not listed", failures - PRINT_LIMIT);
        $display("samples_checked = %0d", samples_checked);
        $display("codes_checked = %0d", codes_checked);
        $display("wakeups_checked = %0d", wakeups_checked);
        $display("cut_conversions = %0d", cut_conversions);
        $display("bench_failures = %0d", failures);
        $finish;
    endtask

    initial begin
        string vcd;

        check_input(1.0);
        check_input(-1.0);
        check_input(0.5 * LSB);
        check_input(-0.5 * LSB);

        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
            activity();
        end else begin
            checks();
        end
        report();
    end

    initial begin
        #(TIME_LIMIT);
        fail("the stimulus did not finish in time");
        report();
    end

endmodule
