`timescale 1ns/1ps

module nentap_control_tb;

    localparam realtime PERIOD = 100.0;
    localparam int GAP = 8;
    localparam int SETTLE = 24;
    localparam int MESSAGES = 30;
    localparam int PHASE_HIGH = 31;
    localparam int CHOP_PERIOD = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       mode = 1'b0;
    logic [1:0] sel = 2'b00;
    logic       chop = 1'b0;
    logic [3:0] mux_on;
    logic       force_on;
    logic       drive_on;
    logic       ground_on;
    logic       sleep;
    logic       chop1;
    logic       chop2;

    int failures = 0;
    int seed = 20240611;

    nentap_control dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .mode(mode),
        .sel(sel),
        .chop(chop),
        .mux_on(mux_on),
        .force_on(force_on),
        .drive_on(drive_on),
        .ground_on(ground_on),
        .sleep(sleep),
        .chop1(chop1),
        .chop2(chop2)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // pin codes are {en, mode, sel}, and every code with en low asks for the same power-down
    function automatic logic [3:0] word(input logic [3:0] code);
        return code[3] ? code : 4'b0000;
    endfunction

    function automatic logic [4:0] gates_of(input logic [3:0] code);
        return code[3] ? {code[2], 4'b0001 << code[1:0]} : 5'b0;
    endfunction

    // requests that any conforming design accepts, codes seen by two consecutive clock edges.
    // chop is part of the sampled pins but enters the request only as chop in measure mode
    localparam int LATENCY = 6;

    logic [4:0] pin_sample = 5'b00000;
    logic [3:0] request = 4'b0000;
    logic       chop_request = 1'b0;
    int         request_age = 0;
    logic [3:0] request_history[LATENCY + 1];
    int         age_history[LATENCY + 1];
    logic       chop_history[LATENCY + 1];

    always @(posedge clk) begin
        request_age++;
        if ({chop, en, mode, sel} == pin_sample) begin
            if (word({en, mode, sel}) != request) begin
                request = word({en, mode, sel});
                request_age = 0;
            end
            chop_request = chop && en && !mode;
        end
        if (!rst_n) begin
            request_age = 0;
            chop_request = 1'b0;
        end
        pin_sample = {chop, en, mode, sel};

        for (int index = LATENCY; index > 0; index--) begin
            request_history[index] = request_history[index - 1];
            age_history[index] = age_history[index - 1];
            chop_history[index] = chop_history[index - 1];
        end
        request_history[0] = request;
        age_history[0] = request_age;
        chop_history[0] = chop_request;
    end

    // the request of the gates just closed was held through the gap within the last few edges
    function automatic logic served(input logic [4:0] gates);
        for (int index = 0; index <= LATENCY; index++)
            if (request_history[index][3] && gates == gates_of(request_history[index])
                && age_history[index] >= GAP + 1)
                return 1'b1;
        return 1'b0;
    endfunction

    // the bias goes off at the end of the gap, one clock ahead of where gates would close
    function automatic logic power_down_served();
        for (int index = 0; index <= LATENCY; index++)
            if (!request_history[index][3] && age_history[index] >= GAP)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic logic chop_requested();
        for (int index = 0; index <= LATENCY; index++)
            if (chop_history[index])
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic logic wake_requested();
        for (int index = 0; index <= LATENCY; index++)
            if (request_history[index][3])
                return 1'b1;
        return 1'b0;
    endfunction

    // monitor, sampled mid-cycle after the outputs have settled
    logic       checking = 1'b0;
    logic [3:0] allowed_mux = 4'b1111;
    logic       allowed_force = 1'b1;
    logic       allowed_drive = 1'b1;
    logic       allowed_sleep = 1'b1;
    logic       allowed_wake = 1'b1;
    int         output_changes = 0;
    int         open_samples = 0;
    int         quiet_samples = 0;
    int         awake_samples = 0;
    int         chop_changes = 0;
    int         phase2_samples = 0;
    logic       reset_since_sample = 1'b0;

    logic [4:0] previous_gates = 5'b0;
    logic [6:0] previous_switches = 7'b0;
    logic [7:0] previous_outputs = 8'b0;
    logic       previous_ground = 1'b0;
    logic       previous_drive = 1'b0;
    logic       previous_sleep = 1'b1;
    logic [1:0] previous_phases = 2'b10;

    always @(negedge rst_n)
        reset_since_sample = 1'b1;

    always @(negedge clk) begin
        logic [4:0] gates;
        logic [6:0] switches;
        logic [7:0] outputs;
        logic [1:0] phases;
        logic       measuring;
        logic       leaving_phase2;

        gates = {force_on, mux_on};
        switches = {mux_on, force_on, drive_on, ground_on};
        outputs = {switches, sleep};
        phases = {chop1, chop2};
        measuring = drive_on && ground_on && !force_on && !sleep && $countones(mux_on) == 1;
        leaving_phase2 = phases == 2'b00 && previous_phases == 2'b01;

        if (checking) begin
            if ($isunknown(outputs) || $isunknown(phases))
                fail($sformatf("unknown output %b, chop phases %b", outputs, phases));

            if (!rst_n && {outputs, phases} != 10'b0000_0001_10)
                fail($sformatf("outputs %b, chop phases %b while in reset", outputs, phases));

            // chop phases never overlap, and each change passes through one clock of both low
            if (phases == 2'b11)
                fail("both chop phases high");

            if (rst_n && !reset_since_sample) begin
                if (chop1 && !previous_phases[1] && previous_phases != 2'b00)
                    fail($sformatf("chop1 rose from phases %b", previous_phases));
                if (chop2 && !previous_phases[0] && previous_phases != 2'b00)
                    fail($sformatf("chop2 rose from phases %b", previous_phases));
                if (phases == 2'b00 && previous_phases == 2'b00)
                    fail("both chop phases low for more than one clock");
            end

            if (chop2 && phase2_samples >= PHASE_HIGH)
                fail($sformatf("chop2 high for more than %0d clocks", PHASE_HIGH));

            // away from rest only while an applied measure configuration asks for chop
            if (rst_n && phases != 2'b10 && !leaving_phase2) begin
                if (!measuring)
                    fail($sformatf("chop phases %b with switches %b, sleep %b",
                                   phases, switches, sleep));
                if (!chop_requested())
                    fail($sformatf("chop phases %b with no chop request, pins %b",
                                   phases, {chop, en, mode, sel}));
            end

            if (sleep && switches != 7'b0)
                fail($sformatf("switches %b closed in power-down", switches));

            if ($countones(mux_on) > 1)
                fail($sformatf("mux gates %b on together", mux_on));

            if (force_on && drive_on)
                fail("force gate on with the drive");

            if (drive_on && !ground_on)
                fail("drive on with the ground switch open");

            if (force_on && ground_on)
                fail("force gate on with the ground switch closed");

            if ((mux_on & ~allowed_mux) != 4'b0)
                fail($sformatf("unselected node joined, mux %b", mux_on));

            if (force_on && !allowed_force)
                fail("force gate closed for a request nobody made");

            if (drive_on && !allowed_drive)
                fail("drive on for a request nobody made");

            if (rst_n && sleep && !allowed_sleep)
                fail("power-down for a request nobody made");

            if (!sleep && !allowed_wake)
                fail("bias awake for a request nobody made");

            // break before make
            if (previous_gates != 5'b0 && gates != 5'b0 && gates != previous_gates)
                fail($sformatf("gates %b went to %b without opening", previous_gates, gates));

            if (previous_gates == 5'b0 && gates != 5'b0) begin
                if (open_samples < GAP)
                    fail($sformatf("gates open for only %0d clocks", open_samples));
                if (!served(gates))
                    fail($sformatf("gates %b closed for no request held through the gap, pins %b",
                                   gates, {en, mode, sel}));
            end

            if (rst_n && ground_on != previous_ground && open_samples < GAP)
                fail($sformatf("ground switch moved after a gap of %0d clocks", open_samples));

            if (drive_on && !previous_drive && !previous_ground)
                fail("drive on in the same clock as the ground switch");

            if (force_on && !previous_gates[4] && previous_ground)
                fail("force gate on in the same clock as the ground switch");

            // power-down after the gates and the drive, wake before them
            if (rst_n && sleep && !previous_sleep) begin
                if (quiet_samples < GAP)
                    fail($sformatf("bias off %0d clocks after the gates and drive opened",
                                   quiet_samples));
                if (!power_down_served())
                    fail($sformatf("bias off for no request held through the gap, pins %b",
                                   {en, mode, sel}));
            end

            if (rst_n && !sleep && previous_sleep && !wake_requested())
                fail($sformatf("bias woke for no request, pins %b", {en, mode, sel}));

            if ((switches & ~previous_switches) != 7'b0 && awake_samples < GAP)
                fail($sformatf("switches %b closed %0d clocks after the bias woke",
                               switches & ~previous_switches, awake_samples));

            if (outputs != previous_outputs)
                output_changes++;

            if (phases != previous_phases)
                chop_changes++;
        end

        open_samples = (gates == 5'b0) ? open_samples + 1 : 0;
        quiet_samples = ({gates, drive_on} == 6'b0) ? quiet_samples + 1 : 0;
        awake_samples = sleep ? 0 : awake_samples + 1;
        previous_gates = gates;
        previous_switches = switches;
        previous_outputs = outputs;
        previous_ground = ground_on;
        previous_drive = drive_on;
        previous_sleep = sleep;
        previous_phases = phases;
        phase2_samples = chop2 ? phase2_samples + 1 : 0;
        reset_since_sample = !rst_n;
    end

    // stimulus helpers
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic set_pins(input logic [3:0] code);
        {en, mode, sel} = code;
    endtask

    function automatic logic [7:0] settled(input logic [3:0] code);
        if (!code[3])
            return 8'b0000_0001;
        return {4'b0001 << code[1:0], code[2], !code[2], !code[2], 1'b0};
    endfunction

    // the chop phases rest unless chop is asked for in measure mode
    task automatic check_final(input logic [3:0] code);
        logic [7:0] outputs;
        outputs = {mux_on, force_on, drive_on, ground_on, sleep};
        if (outputs !== settled(code))
            fail($sformatf("pins %b give outputs %b, expected %b", code, outputs, settled(code)));
        if (!(chop && code[3] && !code[2]) && {chop1, chop2} !== 2'b10)
            fail($sformatf("pins %b, chop %b give chop phases %b at rest", code, chop, {chop1, chop2}));
    endtask

    task automatic apply(input logic [3:0] code);
        @(negedge clk);
        #(PERIOD / 10);
        set_pins(code);
        clocks(SETTLE);
        check_final(code);
    endtask

    task automatic reset_pulse();
        @(negedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #1;
        if ({mux_on, force_on, drive_on, ground_on, sleep} !== 8'b0000_0001)
            fail("reset did not open every switch and power down at once");
        if ({chop1, chop2} !== 2'b10)
            fail("reset did not put the chop phases at rest at once");
        clocks(3);
        #(PERIOD * 0.37);
        rst_n = 1'b1;
    endtask

    // every transition of {en, mode, sel}
    task automatic transitions();
        int changes;
        for (int from = 0; from < 16; from++) begin
            for (int to = 0; to < 16; to++) begin
                apply(from[3:0]);
                changes = output_changes;
                apply(to[3:0]);
                if (word(from[3:0]) == word(to[3:0]) && output_changes != changes)
                    fail($sformatf("outputs moved on a repeated request %b to %b",
                                   from[3:0], to[3:0]));
            end
        end
    endtask

    // reset released under each pin code, from the same and from another code
    task automatic reset_release();
        for (int code = 0; code < 16; code++) begin
            for (int history = 0; history < 2; history++) begin
                apply(history == 0 ? code[3:0] : code[3:0] ^ 4'b1101);
                set_pins(code[3:0]);
                reset_pulse();
                clocks(SETTLE);
                check_final(code[3:0]);
            end
        end
    endtask

    // entry into power-down, clocks counted from the pin change
    task automatic enter_power_down(input logic [3:0] code);
        logic [5:0] closed;
        logic grounded;
        int   first_open;
        int   all_open;
        int   ground_open;
        int   asleep;

        closed = {mux_on, force_on, drive_on};
        grounded = ground_on;
        first_open = -1;
        all_open = -1;
        ground_open = -1;
        asleep = -1;

        @(negedge clk);
        #(PERIOD / 10);
        set_pins(code);
        for (int clock = 1; clock <= SETTLE; clock++) begin
            @(negedge clk);
            if (first_open < 0 && {mux_on, force_on, drive_on} != closed)
                first_open = clock;
            if (all_open < 0 && {mux_on, force_on, drive_on} == 6'b0)
                all_open = clock;
            if (ground_open < 0 && !ground_on)
                ground_open = clock;
            if (asleep < 0 && sleep)
                asleep = clock;
        end

        if (all_open < 0 || all_open > LATENCY || first_open != all_open)
            fail($sformatf("pins %b: gates and drive began to open at clock %0d, all open at %0d",
                           code, first_open, all_open));
        if (asleep < 0 || asleep - all_open < GAP)
            fail($sformatf("pins %b: gates open at clock %0d, bias off at %0d",
                           code, all_open, asleep));
        if (grounded && ground_open != asleep)
            fail($sformatf("pins %b: ground switch open at clock %0d, bias off at %0d",
                           code, ground_open, asleep));
        check_final(code);
    endtask

    // exit from power-down, clocks counted from the pin change
    task automatic leave_power_down(input logic [3:0] code);
        int woke;
        int grounded;
        int closed;

        woke = -1;
        grounded = -1;
        closed = -1;

        @(negedge clk);
        #(PERIOD / 10);
        set_pins(code);
        for (int clock = 1; clock <= SETTLE; clock++) begin
            @(negedge clk);
            if (woke < 0 && !sleep)
                woke = clock;
            if (grounded < 0 && ground_on)
                grounded = clock;
            if (closed < 0 && {mux_on, force_on, drive_on} != 6'b0)
                closed = clock;
        end

        if (woke < 0 || woke > LATENCY)
            fail($sformatf("pins %b: bias woke at clock %0d", code, woke));
        if (closed < 0 || closed - woke < GAP)
            fail($sformatf("pins %b: bias woke at clock %0d, gates closed at %0d",
                           code, woke, closed));
        if (!code[2] && (grounded < 0 || grounded - woke < GAP || closed <= grounded))
            fail($sformatf("pins %b: bias woke at clock %0d, ground closed at %0d, drive at %0d",
                           code, woke, grounded, closed));
        if (code[2] && grounded >= 0)
            fail($sformatf("pins %b: ground switch closed in force mode", code));
        check_final(code);
    endtask

    // every configuration into power-down and out to every configuration, en moved alone
    task automatic power_down_sequences();
        int changes;
        for (int from = 8; from < 16; from++)
            for (int to = 8; to < 16; to++) begin
                apply(from[3:0]);
                enter_power_down(from[3:0] & 4'b0111);
                changes = output_changes;
                apply(to[3:0] & 4'b0111);
                if (output_changes != changes)
                    fail($sformatf("outputs moved in power-down, pins %b to %b",
                                   from[3:0] & 4'b0111, to[3:0] & 4'b0111));
                leave_power_down(to[3:0]);
            end
    endtask

    // pin bits changed one at a time around clock edges, in the order-th permutation
    task automatic skewed(input logic [3:0] from, input logic [3:0] to,
                          input int order, input int pattern);
        logic [3:0] code;
        logic [4:0] from_gates;
        logic [4:0] to_gates;
        int pool[4];
        int bits[4];
        int count;
        int rest;

        apply(from);
        from_gates = gates_of(from);
        to_gates = gates_of(to);
        allowed_mux = from_gates[3:0] | to_gates[3:0];
        allowed_force = from_gates[4] | to_gates[4];
        allowed_drive = (from[3] && !from[2]) || (to[3] && !to[2]);
        allowed_sleep = !from[3] || !to[3];
        allowed_wake = from[3] || to[3];

        count = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (from[bit_index] != to[bit_index]) begin
                pool[count] = bit_index;
                count++;
            end
        rest = order;
        for (int step = 0; step < count; step++) begin
            int pick;
            pick = rest % (count - step);
            rest = rest / (count - step);
            bits[step] = pool[pick];
            for (int index = pick; index < count - step - 1; index++)
                pool[index] = pool[index + 1];
        end

        code = from;
        @(negedge clk);
        for (int step = 0; step < count; step++) begin
            case (pattern)
                // first bit just before an edge, the next just after it
                0: if (step == 0) #(PERIOD / 2 - 0.2); else if (step == 1) #0.4; else #(PERIOD - 0.4);
                // each bit just before its own edge
                1: if (step == 0) #(PERIOD / 2 - 0.2); else #(PERIOD);
                // each bit just after its own edge
                default: if (step == 0) #(PERIOD / 2 + 0.2); else #(PERIOD);
            endcase
            code[bits[step]] = to[bits[step]];
            set_pins(code);
        end

        clocks(SETTLE);
        check_final(to);
        allowed_mux = 4'b1111;
        allowed_force = 1'b1;
        allowed_drive = 1'b1;
        allowed_sleep = 1'b1;
        allowed_wake = 1'b1;
    endtask

    task automatic skew_cases();
        for (int from = 0; from < 16; from++)
            for (int to = 0; to < 16; to++) begin
                int distance;
                int orders;
                distance = $countones(from[3:0] ^ to[3:0]);
                orders = 1;
                for (int factor = 2; factor <= distance; factor++)
                    orders *= factor;
                if (distance >= 2)
                    for (int order = 0; order < orders; order++)
                        for (int pattern = 0; pattern < 3; pattern++)
                            skewed(from[3:0], to[3:0], order, pattern);
            end
    endtask

    // a pin pulse seen by one clock edge only must not be accepted
    task automatic glitches();
        int changes;
        for (int from = 0; from < 16; from++)
            for (int to = 0; to < 16; to++)
                if (from != to) begin
                    apply(from[3:0]);
                    changes = output_changes;
                    @(negedge clk);
                    #(PERIOD / 2 - 20);
                    set_pins(to[3:0]);
                    #40;
                    set_pins(from[3:0]);
                    clocks(SETTLE);
                    if (output_changes != changes)
                        fail($sformatf("outputs moved on a one-sample pulse %b to %b",
                                       from[3:0], to[3:0]));
                    check_final(from[3:0]);
                end
    endtask

    // en pulses shorter than a clock period, at every phase of the clock
    task automatic en_pulses();
        int changes;
        for (int code = 0; code < 16; code++)
            for (int width = 1; width <= 4; width++)
                for (int phase = 0; phase < 5; phase++) begin
                    apply(code[3:0]);
                    changes = output_changes;
                    @(negedge clk);
                    #(PERIOD * (0.1 + 0.2 * phase));
                    en = !en;
                    #(PERIOD * (0.24 * width - 0.01));
                    en = !en;
                    clocks(SETTLE);
                    if (output_changes != changes)
                        fail($sformatf("outputs moved on an en pulse of %0.0f ns, pins %b",
                                       PERIOD * (0.24 * width - 0.01), code[3:0]));
                    check_final(code[3:0]);
                end
    endtask

    // a second request inside the gap restarts it, also on the way into or out of power-down
    task automatic gap_restart();
        logic [3:0] sequences[3][3];
        sequences = '{'{4'b1000, 4'b1111, 4'b1010},
                      '{4'b1000, 4'b0000, 4'b1010},
                      '{4'b0000, 4'b1111, 4'b0000}};
        for (int sequence_index = 0; sequence_index < 3; sequence_index++)
            for (int delay = 1; delay <= GAP + 4; delay++) begin
                apply(sequences[sequence_index][0]);
                @(negedge clk);
                set_pins(sequences[sequence_index][1]);
                clocks(delay);
                set_pins(sequences[sequence_index][2]);
                clocks(SETTLE);
                check_final(sequences[sequence_index][2]);
            end
    endtask

    // seeded bursts of pin changes at arbitrary times, chop among them
    task automatic bursts();
        #0.5;
        for (int burst = 0; burst < 300; burst++) begin
            int changes;
            changes = 1 + ($unsigned($random(seed)) % 4);
            for (int change = 0; change < changes; change++) begin
                #(($unsigned($random(seed)) % (12 * 100)) * PERIOD / 100);
                {chop, en, mode, sel} = $random(seed);
            end
            clocks(SETTLE);
            check_final({en, mode, sel});
        end
        chop = 1'b0;
        clocks(SETTLE);
    endtask

    // chop phases clock by clock against the divider's pattern, from the clock after phase 1
    task automatic check_pattern(input int periods, input string context_text);
        int errors;
        int last;
        errors = 0;
        last = PHASE_HIGH + periods * CHOP_PERIOD;
        for (int position = PHASE_HIGH; position < last; position++) begin
            int place;
            logic [1:0] expected;
            place = position % CHOP_PERIOD;
            if (place < PHASE_HIGH)
                expected = 2'b10;
            else if (place >= PHASE_HIGH + 1 && place < 2 * PHASE_HIGH + 1)
                expected = 2'b01;
            else
                expected = 2'b00;
            if ({chop1, chop2} !== expected)
                errors++;
            @(negedge clk);
        end
        if (errors != 0)
            fail($sformatf("%s: chop phases off the clk/64 pattern at %0d clocks",
                           context_text, errors));
    endtask

    // waits for the clock of both phases low that follows a phase 1
    task automatic phase1_end(input int limit, output logic found);
        logic in_phase1;
        found = 1'b0;
        in_phase1 = 1'b0;
        for (int clock = 0; clock < limit && !found; clock++) begin
            @(negedge clk);
            found = in_phase1 && !chop1 && !chop2;
            in_phase1 = chop1;
        end
    endtask

    // chop pulses shorter and longer than a phase in every code. no switch moves, the phases rest
    // outside measure mode, and in measure mode the divider starts 31 clocks after acceptance
    task automatic chop_toggles();
        int widths[4] = '{2, 20, 40, 150};
        for (int code = 0; code < 16; code++)
            for (int index = 0; index < 4; index++)
                for (int skew = 0; skew < 2; skew++) begin
                    int changes;
                    int moved;
                    int started;
                    logic chopping;
                    chopping = code[3] && !code[2];
                    chop = 1'b0;
                    apply(code[3:0]);
                    changes = output_changes;
                    moved = chop_changes;
                    @(negedge clk);
                    #(skew ? PERIOD / 2 - 0.2 : PERIOD / 2 + 0.2);
                    chop = 1'b1;
                    started = -1;
                    for (int clock = 1; clock <= widths[index]; clock++) begin
                        @(negedge clk);
                        if (started < 0 && !chop1)
                            started = clock;
                    end
                    chop = 1'b0;
                    clocks(SETTLE);
                    if (output_changes != changes)
                        fail($sformatf("switches moved on a chop pulse of %0d clocks, pins %b",
                                       widths[index], code[3:0]));
                    if ((!chopping || widths[index] < PHASE_HIGH) && chop_changes != moved)
                        fail($sformatf("chop phases moved on a chop pulse of %0d clocks, pins %b",
                                       widths[index], code[3:0]));
                    if (chopping && widths[index] > PHASE_HIGH + LATENCY
                        && (started < PHASE_HIGH || started > PHASE_HIGH + LATENCY))
                        fail($sformatf("chop1 fell %0d clocks after chop rose, pins %b",
                                       started, code[3:0]));
                    check_final(code[3:0]);
                end
    endtask

    // the divide by 64 over several periods, then chop dropped at every clock of a period
    task automatic chop_divide();
        logic found;
        for (int code = 8; code < 12; code++)
            for (int stop = 0; stop < CHOP_PERIOD; stop++) begin
                int changes;
                int rest;
                chop = 1'b0;
                apply(code[3:0]);
                changes = output_changes;
                @(negedge clk);
                #(PERIOD / 10);
                chop = 1'b1;
                phase1_end(2 * CHOP_PERIOD, found);
                if (!found) begin
                    fail($sformatf("no chop phase change, pins %b", code[3:0]));
                    continue;
                end
                check_pattern(stop == 0 ? 4 : 1, $sformatf("pins %b", code[3:0]));
                clocks(stop);
                #(PERIOD / 10);
                chop = 1'b0;
                rest = 0;
                for (int clock = 1; clock <= SETTLE; clock++) begin
                    @(negedge clk);
                    if ({chop1, chop2} != 2'b10)
                        rest = clock + 1;
                end
                if (rest > LATENCY + 2)
                    fail($sformatf("chop phases at rest %0d clocks after chop fell, pins %b, stop %0d",
                                   rest, code[3:0], stop));
                if (output_changes != changes)
                    fail($sformatf("switches moved as chop ran and stopped, pins %b, stop %0d",
                                   code[3:0], stop));
                check_final(code[3:0]);
            end
    endtask

    // a new configuration while chopping: chop2 falls with the gates, the phases rest through the gap,
    // and chopping goes on only in a measure configuration, its first phase 1 ending 31 clocks after
    // the gate closed
    task automatic chop_gap();
        logic [3:0] targets[5] = '{4'b1001, 4'b1011, 4'b1100, 4'b1110, 4'b0000};
        logic found;
        for (int index = 0; index < 5; index++)
            for (int offset = 0; offset < CHOP_PERIOD; offset += 3) begin
                int opened;
                int phase2_opened;
                int closed;
                int resumed;
                chop = 1'b1;
                apply(4'b1000);
                phase1_end(2 * CHOP_PERIOD, found);
                clocks(offset);
                #(PERIOD / 10);
                set_pins(targets[index]);
                opened = -1;
                closed = -1;
                resumed = -1;
                phase2_opened = 0;
                for (int clock = 1; clock <= 3 * SETTLE; clock++) begin
                    @(negedge clk);
                    if (opened < 0 && mux_on == 4'b0) begin
                        opened = clock;
                        phase2_opened = chop2;
                    end
                    if (opened >= 0 && closed < 0 && {mux_on, force_on} != 5'b0)
                        closed = clock;
                    if (closed >= 0 && resumed < 0 && !chop1)
                        resumed = clock;
                    if (opened >= 0 && clock > opened + 1 && closed < 0 && {chop1, chop2} != 2'b10)
                        fail($sformatf("chop phases %b in the gap to pins %b",
                                       {chop1, chop2}, targets[index]));
                end
                if (phase2_opened)
                    fail($sformatf("chop2 still high as the gates opened for pins %b",
                                   targets[index]));
                if (targets[index][3] && !targets[index][2] && resumed != closed + PHASE_HIGH)
                    fail($sformatf("chop1 fell at clock %0d, the gates closed at %0d, pins %b",
                                   resumed, closed, targets[index]));
                chop = 1'b0;
                clocks(SETTLE);
                check_final(targets[index]);
            end
    endtask

    // chop toggled inside a gap neither restarts it nor lengthens it. a toggle within the two samples
    // that accept the new code delays it by one clock, as any skewed pin does
    task automatic chop_in_gap();
        logic [3:0] pairs[4][2] = '{'{4'b1000, 4'b1010}, '{4'b1001, 4'b1111},
                                    '{4'b1101, 4'b1000}, '{4'b0000, 4'b1011}};
        for (int index = 0; index < 4; index++) begin
            int reference;
            for (int delay = 0; delay <= GAP + 4; delay++) begin
                int opened;
                int closed;
                chop = 1'b0;
                apply(pairs[index][0]);
                @(negedge clk);
                #(PERIOD / 10);
                set_pins(pairs[index][1]);
                opened = -1;
                closed = -1;
                for (int clock = 1; clock <= SETTLE; clock++) begin
                    @(negedge clk);
                    if (opened < 0 && {mux_on, force_on} == 5'b0)
                        opened = clock;
                    if (opened >= 0 && closed < 0 && {mux_on, force_on} != 5'b0)
                        closed = clock;
                    if (delay > 0 && (clock == delay || clock == delay + 3))
                        #(PERIOD / 10) chop = !chop;
                end
                if (delay == 0)
                    reference = closed;
                else if (closed < 0 || closed > reference + (delay == 1) || closed < reference)
                    fail($sformatf("gates closed at clock %0d with chop toggled at %0d, %0d without, %b",
                                   closed, delay, reference, pairs[index][1]));
                check_final(pairs[index][1]);
            end
        end
    endtask

    // chop around reset: reset in either phase, chop moved in reset, and reset released with chop high
    task automatic chop_reset();
        logic found;
        for (int in_phase2 = 0; in_phase2 < 2; in_phase2++) begin
            chop = 1'b1;
            apply(4'b1010);
            phase1_end(2 * CHOP_PERIOD, found);
            clocks(in_phase2 ? 10 : 40);
            reset_pulse();
            clocks(SETTLE);
            check_final(4'b1010);
        end
        for (int code = 0; code < 16; code++) begin
            int changes;
            chop = 1'b0;
            apply(code[3:0]);
            @(negedge clk);
            #(PERIOD * 0.3);
            rst_n = 1'b0;
            clocks(1);
            chop = 1'b1;
            clocks(1);
            chop = 1'b0;
            clocks(1);
            chop = code[0];
            #(PERIOD * 0.37);
            rst_n = 1'b1;
            clocks(SETTLE);
            check_final(code[3:0]);
            changes = output_changes;
            chop = !chop;
            clocks(SETTLE);
            if (output_changes != changes)
                fail($sformatf("switches moved on chop after reset, pins %b", code[3:0]));
            check_final(code[3:0]);
        end
        chop = 1'b0;
        clocks(SETTLE);
    endtask

    initial begin
        set_pins(4'b1000);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        checking = 1'b1;
        clocks(3);
        rst_n = 1'b1;
        clocks(SETTLE);
        check_final(4'b1000);

        transitions();
        reset_release();
        power_down_sequences();
        skew_cases();
        glitches();
        en_pulses();
        gap_restart();
        chop_toggles();
        chop_divide();
        chop_gap();
        chop_in_gap();
        chop_reset();
        bursts();

        $display("failures = %0d", failures);
        $finish;
    end

    // bound on simulated time
    initial begin
        #(PERIOD * 400000);
        fail("simulation did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
