`timescale 1ns / 1ps

module cal_search_tb;

    localparam real PERIOD = 62.5;
    localparam int PERIOD_PS = 62500;
    localparam int RISE_PS = 31250;
    localparam real DONE_LIMIT = 2000.0;
    localparam int FIRST_STEP_SLOT = 10;
    localparam int DONE_SLOT = 51;
    localparam int RELOAD_DONE_SLOT = 11;
    localparam real RELOAD_LIMIT = 406.25;
    localparam int HOLD_SLOTS = 40;
    localparam logic [3:0] IDLE_CODE = 4'd8;
    localparam logic [6:0] ALL_SLICES = 7'h7F;
    localparam int PRINT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic       load = 1'b0;
    logic [3:0] code_in = 4'd0;
    logic [2:0] pwr = 3'd7;
    logic [3:0] code;
    logic       det_rst, samp_a, samp_b, cmp_clk, done;
    logic [6:0] slice;

    cal_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .cmp(cmp),
        .load(load),
        .code_in(code_in),
        .pwr(pwr),
        .code(code),
        .det_rst(det_rst),
        .samp_a(samp_a),
        .samp_b(samp_b),
        .cmp_clk(cmp_clk),
        .done(done),
        .slice(slice)
    );

    always #(PERIOD / 2) clk = ~clk;

    // BOOKKEEPING
    int passed = 0;
    int failed = 0;
    int case_errors = 0;
    int printed = 0;
    string case_name = "start";

    task automatic error(input string message);
        case_errors++;
        if (printed < PRINT_LIMIT) begin
            $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
            printed++;
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_errors = 0;
    endtask

    task automatic end_case();
        if (case_errors == 0)
            passed++;
        else begin
            failed++;
            $display("case %s failed with %0d errors", case_name, case_errors);
        end
    endtask

    // BEHAVIOURAL DETECTOR AND COMPARATOR
    // Each sample holds the distance of its code from the peak, and the
    // comparator goes high when sample B is nearer. A peak half way between
    // two codes gives a tie, which tie_bit resolves.
    real peak = 11.0;
    bit  tie_bit = 1'b0;
    real held_a, held_b;

    function automatic real distance(input logic [3:0] c);
        real offset;
        offset = c - peak;
        return offset < 0.0 ? -offset : offset;
    endfunction

    function automatic bit decide(input real distance_a, input real distance_b);
        if (distance_b < distance_a)
            return 1'b1;
        if (distance_b > distance_a)
            return 1'b0;
        return tie_bit;
    endfunction

    always @(negedge samp_a) held_a = distance(code);
    always @(negedge samp_b) held_b = distance(code);
    always @(posedge cmp_clk) cmp <= decide(held_a, held_b);

    // REFERENCE SEARCH
    logic [3:0] ref_mid[4];
    logic [3:0] ref_final;

    // A reload case expects reload_code in place of the search, and every case
    // expects the level of PWR once DONE has risen.
    bit         reload_case = 1'b0;
    logic [3:0] reload_code;
    logic [2:0] level = 3'd7;

    function automatic logic [6:0] thermometer(input logic [2:0] value);
        logic [6:0] slices;
        for (int k = 0; k < 7; k++)
            slices[k] = k < value;
        return slices;
    endfunction

    function automatic logic [3:0] held_code();
        return reload_case ? reload_code : ref_final;
    endfunction

    task automatic build_reference();
        logic [3:0] lo, hi;
        lo = 4'd0;
        hi = 4'd15;
        for (int step = 0; step < 4; step++) begin
            ref_mid[step] = 4'((5'(lo) + 5'(hi)) >> 1);
            if (decide(distance(ref_mid[step]), distance(ref_mid[step] + 4'd1)))
                lo = ref_mid[step] + 4'd1;
            else
                hi = ref_mid[step];
        end
        if (lo != hi)
            $fatal(1, "reference search did not converge");
        ref_final = lo;
    endtask

    // Expected outputs in half-cycle slot n, counted from the first rising
    // edge after EN (slot 0) with odd slots on falling edges.
    typedef struct packed {
        logic [3:0] code;
        logic       det_rst;
        logic       samp_a;
        logic       samp_b;
        logic       cmp_clk;
        logic       done;
        logic [6:0] slice;
    } outputs_t;

    localparam outputs_t IDLE_OUTPUTS = {IDLE_CODE, 5'b0, ALL_SLICES};

    function automatic outputs_t expected(input int n);
        outputs_t e;
        int step, slot, done_slot;
        e = IDLE_OUTPUTS;
        done_slot = reload_case ? RELOAD_DONE_SLOT : DONE_SLOT;
        if (n >= done_slot) begin
            e.code = held_code();
            e.done = 1'b1;
            if (n >= done_slot + 2)
                e.slice = thermometer(level);
            return e;
        end
        if (n < FIRST_STEP_SLOT || reload_case)
            return e;
        step = (n - FIRST_STEP_SLOT) / 10;
        slot = (n - FIRST_STEP_SLOT) % 10;
        if (step == 4) begin
            e.code = ref_mid[3] + 4'd1;
            return e;
        end
        if (slot == 0)
            e.code = step == 0 ? IDLE_CODE : ref_mid[step - 1] + 4'd1;
        else if (slot < 5)
            e.code = ref_mid[step];
        else
            e.code = ref_mid[step] + 4'd1;
        e.det_rst = slot == 1 || slot == 5;
        e.samp_a  = slot >= 1 && slot <= 3;
        e.samp_b  = slot >= 5 && slot <= 7;
        e.cmp_clk = slot == 9;
        return e;
    endfunction

    function automatic outputs_t observed();
        return {code, det_rst, samp_a, samp_b, cmp_clk, done, slice};
    endfunction

    function automatic string show(input outputs_t o);
        return $sformatf("code %0d rst %b sa %b sb %b cclk %b done %b slice %b",
                         o.code, o.det_rst, o.samp_a, o.samp_b, o.cmp_clk, o.done, o.slice);
    endfunction

    // Reduce to one bit before the X test, because $isunknown on a
    // concatenation reports X for known values in this Icarus release.
    function automatic bit unknown_output();
        outputs_t o;
        o = observed();
        return ^o === 1'bx;
    endfunction

    // CLOCK EDGE OF AN EVENT
    typedef enum {NO_EDGE, RISING, FALLING} edge_t;

    function automatic edge_t clock_edge();
        longint t;
        t = longint'($realtime * 1000.0);
        if (t % PERIOD_PS == RISE_PS)
            return RISING;
        if (t % PERIOD_PS == 0 && t > 0)
            return FALLING;
        return NO_EDGE;
    endfunction

    // OUTPUT MONITORS
    // Pulses rise on falling edges and fall on rising edges, while code, done
    // and the slices move on falling edges only. An asynchronous reset is exempt.
    bit monitor_on = 1'b0;

    task automatic check_edge(input string name, input logic value, input edge_t rise_edge,
                              input edge_t fall_edge);
        edge_t seen;
        if (!monitor_on || !rst_n)
            return;
        seen = clock_edge();
        if (value === 1'b1 && seen != rise_edge)
            error($sformatf("%s rose on %s", name, seen.name()));
        if (value === 1'b0 && seen != fall_edge)
            error($sformatf("%s fell on %s", name, seen.name()));
    endtask

    always @(det_rst) check_edge("det_rst", det_rst, FALLING, RISING);
    always @(samp_a) check_edge("samp_a", samp_a, FALLING, RISING);
    always @(samp_b) check_edge("samp_b", samp_b, FALLING, RISING);
    always @(cmp_clk) check_edge("cmp_clk", cmp_clk, FALLING, RISING);
    always @(done) check_edge("done", done, FALLING, FALLING);

    always @(code) begin : code_monitor
        edge_t seen;
        seen = clock_edge();
        if (monitor_on && rst_n && seen != FALLING)
            error($sformatf("code moved to %0d on %s", code, seen.name()));
    end

    always @(slice) begin : slice_monitor
        edge_t seen;
        seen = clock_edge();
        if (monitor_on && rst_n && seen != FALLING)
            error($sformatf("slice moved to %b on %s", slice, seen.name()));
    end

    // While a level change is watched, the slices may show only the old level or the new one.
    bit         level_watch = 1'b0;
    logic [2:0] level_from, level_to;

    always @(slice) begin
        if (level_watch && slice !== thermometer(level_from) && slice !== thermometer(level_to))
            error($sformatf("slice %b between levels %0d and %0d", slice, level_from, level_to));
    end

    always @(posedge samp_a or posedge samp_b) begin
        #0.001;
        if (monitor_on && det_rst !== 1'b1)
            error("sample switch closed while det_rst low");
    end

    always @(code or det_rst or samp_a or samp_b or cmp_clk or done or slice or clk) begin
        if (monitor_on && unknown_output())
            error($sformatf("unknown output %s", show(observed())));
    end

    // HELPERS
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic expect_idle(input string where);
        if (observed() !== IDLE_OUTPUTS)
            error($sformatf("%s: %s, expected idle", where, show(observed())));
    endtask

    // Inputs that move 1 ns after the slot change_slot of a run
    int         change_slot = -1;
    logic       change_load;
    logic [3:0] change_code;
    logic [2:0] change_pwr;

    // Raise EN at offset ns after a rising edge and compare every half-cycle
    // slot with the reference until the hold time has passed.
    task automatic run_search(input real offset, input int last_slot, output real latency);
        real en_time, done_time;
        outputs_t want;
        build_reference();
        if (reload_case)
            reload_code = code_in;
        @(posedge clk);
        #(offset);
        en = 1'b1;
        en_time = $realtime;
        done_time = -1.0;
        @(posedge clk);
        for (int n = 0; n <= last_slot; n++) begin
            #1;
            want = expected(n);
            if (observed() !== want)
                error($sformatf("slot %0d: %s, expected %s", n, show(observed()), show(want)));
            if (done === 1'b1 && done_time < 0.0)
                done_time = $realtime - 1.0;
            if (n == change_slot) begin
                load = change_load;
                code_in = change_code;
                pwr = change_pwr;
            end
            @(clk);
        end
        change_slot = -1;
        latency = done_time < 0.0 ? 1.0e9 : done_time - en_time;
    endtask

    task automatic drop_en(input real offset);
        @(posedge clk);
        #(offset);
        if (code !== held_code() || done !== 1'b1 || slice !== thermometer(level))
            error($sformatf("result not held until EN fell: %s", show(observed())));
        en = 1'b0;
        wait_cycles(4);
        #1;
        expect_idle("four cycles after EN fell");
    endtask

    // Drop EN offset / 2 ns after the last slot of a partial run.
    task automatic abort(input real offset, input int last_slot);
        real ignored;
        run_search(offset, last_slot, ignored);
        #(offset / 2.0);
        en = 1'b0;
        wait_cycles(4);
        #1;
        expect_idle("four cycles after EN fell mid-run");
    endtask

    // With EN high and DONE up, move PWR to target offset ns after a rising
    // edge and return the time to the falling edge that applied it.
    task automatic change_level(input logic [2:0] target, input real offset, output real delay);
        real start;
        level_from = level;
        level_to = target;
        level_watch = 1'b1;
        @(posedge clk);
        #(offset);
        pwr = target;
        start = $realtime;
        delay = 1.0e9;
        fork
            begin
                wait (slice === thermometer(target));
                delay = $realtime - start;
            end
            wait_cycles(8);
        join_any
        disable fork;
        level = target;
        level_watch = 1'b0;
        if (delay > 1.0e8)
            error($sformatf("level %0d not applied", target));
    endtask

    // As change_level, with the bits in early_bits moving 1 ns before a rising
    // edge and the others 1 ns after, so that edge samples a mix of both levels.
    task automatic straddle(input logic [2:0] target, input logic [2:0] early_bits);
        level_from = level;
        level_to = target;
        level_watch = 1'b1;
        @(posedge clk);
        #(PERIOD - 1.0);
        pwr = (pwr & ~early_bits) | (target & early_bits);
        #2;
        pwr = target;
        wait_cycles(5);
        #1;
        if (slice !== thermometer(target))
            error($sformatf("level %0d not applied after a straddled write: %b", target, slice));
        level = target;
        level_watch = 1'b0;
    endtask

    // TESTS
    real offsets[6] = '{0.5, 12.0, 30.0, 32.0, 47.5, 62.0};
    real latency;
    real worst_latency = 0.0;
    real worst_reload = 0.0;
    real delay;
    real fastest_level = 1.0e9;
    real slowest_level = 0.0;
    int  drop_slots[6] = '{3, 6, 12, 23, 36, 50};

    initial begin
        // Reset with EN already high
        begin_case("reset hold");
        #5 rst_n = 1'b0;
        wait_cycles(2);
        en = 1'b1;
        pwr = 3'd2;
        code_in = 4'd5;
        wait_cycles(8);
        #3;
        expect_idle("rst_n low, EN high");
        if (unknown_output())
            error("unknown output during reset");
        if ({dut.load_meta, dut.load_sync, dut.code_in_meta, dut.code_in_sync, dut.reload}
                !== 11'b0)
            error("reload state not cleared by reset");
        if ({dut.pwr_meta, dut.pwr_sync, dut.pwr_last} !== 9'o777)
            error("PWR synchroniser not set to full gain by reset");
        end_case();

        begin_case("reset release and search without X");
        peak = 5.0;
        level = 3'd2;
        build_reference();
        #7 rst_n = 1'b1;
        monitor_on = 1'b1;
        wait_cycles(40);
        if (code !== ref_final || done !== 1'b1 || slice !== thermometer(level))
            error($sformatf("after release: %s, expected code %0d", show(observed()), ref_final));
        end_case();

        begin_case("asynchronous reset at a low level");
        #5 rst_n = 1'b0;
        #0.1;
        expect_idle("rst_n fell at level 2");
        wait_cycles(3);
        #11 rst_n = 1'b1;
        wait_cycles(40);
        if (code !== ref_final || done !== 1'b1 || slice !== thermometer(level))
            error($sformatf("after release at a low level: %s", show(observed())));
        pwr = 3'd7;
        level = 3'd7;
        end_case();

        begin_case("asynchronous reset during search");
        en = 1'b0;
        wait_cycles(4);
        en = 1'b1;
        wait_cycles(12);
        #5 rst_n = 1'b0;
        #0.1;
        expect_idle("rst_n fell during search");
        wait_cycles(3);
        #11 rst_n = 1'b1;
        wait_cycles(40);
        if (code !== ref_final || done !== 1'b1)
            error($sformatf("after second release: %s", show(observed())));
        en = 1'b0;
        wait_cycles(4);
        expect_idle("EN low after reset test");
        end_case();

        // Phase table over the first two steps
        begin_case("phase table, first two steps");
        peak = 11.0;
        run_search(20.0, FIRST_STEP_SLOT + 20, latency);
        en = 1'b0;
        wait_cycles(4);
        expect_idle("after phase run");
        end_case();

        // Search over every peak and EN phase
        foreach (offsets[k]) begin
            for (int p = 0; p < 16; p++) begin
                begin_case($sformatf("peak %0d, EN %0.1f ns after rising edge", p, offsets[k]));
                peak = p;
                run_search(offsets[k], DONE_SLOT + HOLD_SLOTS, latency);
                if (ref_final != p)
                    error($sformatf("search model landed on %0d", ref_final));
                if (latency > DONE_LIMIT)
                    error($sformatf("done after %0.1f ns", latency));
                if (latency > worst_latency)
                    worst_latency = latency;
                drop_en(offsets[(k + p) % 6]);
                end_case();
            end
        end

        // Peaks half way between codes, ties both ways
        for (int p = 0; p < 15; p++) begin
            for (int t = 0; t < 2; t++) begin
                begin_case($sformatf("peak %0d.5, tie %0d", p, t));
                peak = p + 0.5;
                tie_bit = t;
                run_search(25.0, DONE_SLOT + 4, latency);
                if (ref_final != p && ref_final != p + 1)
                    error($sformatf("search model landed on %0d", ref_final));
                drop_en(40.0);
                end_case();
            end
        end
        tie_bit = 1'b0;

        // Levels over every peak and EN phase
        foreach (offsets[k]) begin
            begin_case($sformatf("levels after the search, EN %0.1f ns after rising edge", offsets[k]));
            for (int p = 0; p < 16; p++) begin
                peak = p;
                pwr = 3'((p + k) % 8);
                level = pwr;
                run_search(offsets[k], DONE_SLOT + 8, latency);
                drop_en(offsets[(k + p) % 6]);
            end
            end_case();
        end

        begin_case("PWR moved during the search");
        peak = 6.0;
        pwr = 3'd5;
        change_slot = 24;
        change_load = 1'b0;
        change_code = 4'd0;
        change_pwr = 3'd1;
        level = 3'd1;
        run_search(20.0, DONE_SLOT + 8, latency);
        drop_en(10.0);
        end_case();

        // RELOAD
        reload_case = 1'b1;
        load = 1'b1;
        foreach (offsets[k]) begin
            begin_case($sformatf("reload of every code, EN %0.1f ns after rising edge", offsets[k]));
            for (int c = 0; c < 16; c++) begin
                code_in = 4'(c);
                pwr = 3'((c + k) % 8);
                level = pwr;
                run_search(offsets[k], RELOAD_DONE_SLOT + HOLD_SLOTS, latency);
                if (latency > RELOAD_LIMIT)
                    error($sformatf("reload done after %0.1f ns", latency));
                if (latency > worst_reload)
                    worst_reload = latency;
                drop_en(offsets[(k + c) % 6]);
            end
            end_case();
        end

        // LOAD and CODE_IN count as they stood on the edge that first saw EN high.
        foreach (offsets[k]) begin
            begin_case($sformatf("reload inputs moved after EN, EN %0.1f ns after rising edge", offsets[k]));
            load = 1'b1;
            code_in = 4'd5;
            pwr = 3'd7;
            level = 3'd7;
            change_slot = 0;
            change_load = 1'b0;
            change_code = 4'd12;
            change_pwr = 3'd7;
            run_search(offsets[k], RELOAD_DONE_SLOT + HOLD_SLOTS, latency);
            load = 1'b1;
            code_in = 4'd3;
            wait_cycles(4);
            drop_en(offsets[5 - k]);
            end_case();
        end

        reload_case = 1'b0;
        load = 1'b0;
        code_in = 4'd0;
        foreach (offsets[k]) begin
            begin_case($sformatf("LOAD raised after EN, EN %0.1f ns after rising edge", offsets[k]));
            peak = 3.0 + k;
            change_slot = 0;
            change_load = 1'b1;
            change_code = 4'd14;
            change_pwr = 3'd7;
            run_search(offsets[k], DONE_SLOT + 8, latency);
            drop_en(offsets[5 - k]);
            load = 1'b0;
            code_in = 4'd0;
            end_case();
        end

        // LEVEL CHANGES AFTER DONE
        reload_case = 1'b1;
        load = 1'b1;
        code_in = 4'd9;
        foreach (offsets[k]) begin
            begin_case($sformatf("level changes, PWR %0.1f ns after rising edge", offsets[k]));
            pwr = 3'd7;
            level = 3'd7;
            run_search(12.0, RELOAD_DONE_SLOT + 4, latency);
            for (int from = 0; from < 8; from++) begin
                for (int to = 0; to < 8; to++) begin
                    if (from == to)
                        continue;
                    if (level != 3'(from))
                        change_level(3'(from), offsets[(k + to) % 6], delay);
                    change_level(3'(to), offsets[k], delay);
                    if (delay < fastest_level)
                        fastest_level = delay;
                    if (delay > slowest_level)
                        slowest_level = delay;
                    if (clock_edge() != FALLING || delay != 3.0 * PERIOD + PERIOD / 2 - offsets[k])
                        error($sformatf("level %0d applied %0.2f ns after PWR", to, delay));
                end
            end
            drop_en(30.0);
            end_case();
        end

        begin_case("PWR bits across a clock edge");
        pwr = 3'd7;
        level = 3'd7;
        run_search(40.0, RELOAD_DONE_SLOT + 4, latency);
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                if (from == to)
                    continue;
                for (int early = 0; early < 8; early++) begin
                    if ((3'(early) & ~(3'(from) ^ 3'(to))) != 3'd0)
                        continue;
                    if (level != 3'(from))
                        change_level(3'(from), 20.0, delay);
                    straddle(3'(to), 3'(early));
                end
            end
        end
        drop_en(5.0);
        end_case();

        // EN FALLING MID-RUN
        reload_case = 1'b0;
        load = 1'b0;
        pwr = 3'd3;
        level = 3'd3;
        foreach (drop_slots[d]) begin
            begin_case($sformatf("EN fell at slot %0d of a search", drop_slots[d]));
            peak = 12.0 - d;
            abort(offsets[d], drop_slots[d]);
            run_search(offsets[5 - d], DONE_SLOT + 8, latency);
            drop_en(20.0);
            end_case();
        end

        begin_case("EN fell during a reload, search after");
        reload_case = 1'b1;
        load = 1'b1;
        code_in = 4'd2;
        abort(47.5, 6);
        reload_case = 1'b0;
        load = 1'b0;
        peak = 9.0;
        run_search(12.0, DONE_SLOT + 8, latency);
        drop_en(20.0);
        end_case();

        begin_case("EN fell during a search, reload after");
        peak = 1.0;
        abort(30.0, 33);
        reload_case = 1'b1;
        load = 1'b1;
        code_in = 4'd13;
        run_search(32.0, RELOAD_DONE_SLOT + 8, latency);
        drop_en(20.0);
        reload_case = 1'b0;
        load = 1'b0;
        end_case();

        $display("worst EN to done %0.1f ns, reload %0.1f ns", worst_latency, worst_reload);
        $display("PWR to applied level %0.2f to %0.2f ns", fastest_level, slowest_level);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "cal_search_tb failed");
        $finish;
    end

endmodule
