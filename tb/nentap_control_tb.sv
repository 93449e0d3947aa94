`timescale 1ns/1ps

module nentap_control_tb;

    localparam realtime PERIOD = 100.0;
    localparam int GAP = 8;
    localparam int SETTLE = 24;
    localparam int MESSAGES = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode = 1'b0;
    logic [1:0] sel = 2'b00;
    logic [3:0] mux_on;
    logic       force_on;
    logic       drive_on;
    logic       ground_on;

    int failures = 0;
    int seed = 20240611;

    nentap_control dut (
        .clk(clk),
        .rst_n(rst_n),
        .mode(mode),
        .sel(sel),
        .mux_on(mux_on),
        .force_on(force_on),
        .drive_on(drive_on),
        .ground_on(ground_on)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // requests that any conforming design accepts, codes seen by two consecutive clock edges
    localparam int LATENCY = 6;

    logic [2:0] pin_sample = 3'b000;
    logic [2:0] request = 3'b000;
    int         request_age = 0;
    logic [2:0] request_history[LATENCY + 1];
    int         age_history[LATENCY + 1];

    always @(posedge clk) begin
        request_age++;
        if ({mode, sel} == pin_sample && {mode, sel} != request) begin
            request = {mode, sel};
            request_age = 0;
        end
        if (!rst_n)
            request_age = 0;
        pin_sample = {mode, sel};

        for (int index = LATENCY; index > 0; index--) begin
            request_history[index] = request_history[index - 1];
            age_history[index] = age_history[index - 1];
        end
        request_history[0] = request;
        age_history[0] = request_age;
    end

    // the request of the gates just closed was held through the gap within the last few edges
    function automatic logic served(input logic [4:0] gates);
        for (int index = 0; index <= LATENCY; index++)
            if (gates == {request_history[index][2], 4'b0001 << request_history[index][1:0]}
                && age_history[index] >= GAP + 1)
                return 1'b1;
        return 1'b0;
    endfunction

    // monitor, sampled mid-cycle after the outputs have settled
    logic       checking = 1'b0;
    logic [3:0] allowed_mux = 4'b1111;
    logic       allowed_force = 1'b1;
    logic       allowed_drive = 1'b1;
    int         output_changes = 0;
    int         open_samples = 0;

    logic [4:0] previous_gates = 5'b0;
    logic [6:0] previous_outputs = 7'b0;
    logic       previous_ground = 1'b0;
    logic       previous_drive = 1'b0;

    always @(negedge clk) begin
        logic [4:0] gates;
        logic [6:0] outputs;

        gates = {force_on, mux_on};
        outputs = {mux_on, force_on, drive_on, ground_on};

        if (checking) begin
            if ($isunknown(outputs))
                fail($sformatf("unknown output %b", outputs));

            if (!rst_n && outputs != 7'b0)
                fail($sformatf("outputs %b while in reset", outputs));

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

            // break before make
            if (previous_gates != 5'b0 && gates != 5'b0 && gates != previous_gates)
                fail($sformatf("gates %b went to %b without opening", previous_gates, gates));

            if (previous_gates == 5'b0 && gates != 5'b0) begin
                if (open_samples < GAP)
                    fail($sformatf("gates open for only %0d clocks", open_samples));
                if (!served(gates))
                    fail($sformatf("gates %b closed for no request held through the gap, pins %b",
                                   gates, {mode, sel}));
            end

            if (rst_n && ground_on != previous_ground && open_samples < GAP)
                fail($sformatf("ground switch moved after a gap of %0d clocks", open_samples));

            if (drive_on && !previous_drive && !previous_ground)
                fail("drive on in the same clock as the ground switch");

            if (force_on && !previous_gates[4] && previous_ground)
                fail("force gate on in the same clock as the ground switch");

            if (outputs != previous_outputs)
                output_changes++;
        end

        open_samples = (gates == 5'b0) ? open_samples + 1 : 0;
        previous_gates = gates;
        previous_outputs = outputs;
        previous_ground = ground_on;
        previous_drive = drive_on;
    end

    // stimulus helpers
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic set_pins(input logic [2:0] code);
        {mode, sel} = code;
    endtask

    task automatic check_final(input logic [2:0] code);
        logic [6:0] expected;
        expected = {4'b0001 << code[1:0], code[2], !code[2], !code[2]};
        if ({mux_on, force_on, drive_on, ground_on} !== expected)
            fail($sformatf("pins %b give outputs %b, expected %b",
                           code, {mux_on, force_on, drive_on, ground_on}, expected));
    endtask

    task automatic apply(input logic [2:0] code);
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
        if ({mux_on, force_on, drive_on, ground_on} !== 7'b0)
            fail("reset did not open every switch at once");
        clocks(3);
        #(PERIOD * 0.37);
        rst_n = 1'b1;
    endtask

    // every transition of {mode, sel}
    task automatic transitions();
        int changes;
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                apply(from[2:0]);
                changes = output_changes;
                apply(to[2:0]);
                if (from == to && output_changes != changes)
                    fail($sformatf("outputs moved on a repeated request %b", to[2:0]));
            end
        end
    endtask

    // reset released under each pin code, from the same and from another code
    task automatic reset_release();
        for (int code = 0; code < 8; code++) begin
            for (int history = 0; history < 2; history++) begin
                apply(history == 0 ? code[2:0] : code[2:0] ^ 3'b101);
                set_pins(code[2:0]);
                reset_pulse();
                clocks(SETTLE);
                check_final(code[2:0]);
            end
        end
    endtask

    // pin bits changed one at a time around clock edges
    task automatic skewed(input logic [2:0] from, input logic [2:0] to,
                          input int order, input int pattern);
        logic [2:0] code;
        int bits[3];
        int count;
        int first;

        apply(from);
        allowed_mux = (4'b0001 << from[1:0]) | (4'b0001 << to[1:0]);
        allowed_force = from[2] | to[2];
        allowed_drive = !from[2] | !to[2];

        count = 0;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (from[bit_index] != to[bit_index]) begin
                bits[count] = bit_index;
                count++;
            end
        first = order % count;
        if (order >= count) begin
            int swap;
            swap = bits[(first + 1) % count];
            bits[(first + 1) % count] = bits[(first + 2) % count];
            bits[(first + 2) % count] = swap;
        end

        code = from;
        @(negedge clk);
        for (int step = 0; step < count; step++) begin
            int bit_index;
            bit_index = bits[(first + step) % count];
            case (pattern)
                // first bit just before an edge, the next just after it
                0: if (step == 0) #(PERIOD / 2 - 0.2); else if (step == 1) #0.4; else #(PERIOD - 0.4);
                // each bit just before its own edge
                1: if (step == 0) #(PERIOD / 2 - 0.2); else #(PERIOD);
                // each bit just after its own edge
                default: if (step == 0) #(PERIOD / 2 + 0.2); else #(PERIOD);
            endcase
            code[bit_index] = to[bit_index];
            set_pins(code);
        end

        clocks(SETTLE);
        check_final(to);
        allowed_mux = 4'b1111;
        allowed_force = 1'b1;
        allowed_drive = 1'b1;
    endtask

    task automatic skew_cases();
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) begin
                int distance;
                distance = $countones(from[2:0] ^ to[2:0]);
                if (distance >= 2)
                    for (int order = 0; order < (distance == 3 ? 6 : 2); order++)
                        for (int pattern = 0; pattern < 3; pattern++)
                            skewed(from[2:0], to[2:0], order, pattern);
            end
    endtask

    // a pin pulse seen by one clock edge only must not be accepted
    task automatic glitches();
        int changes;
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++)
                if (from != to) begin
                    apply(from[2:0]);
                    changes = output_changes;
                    @(negedge clk);
                    #(PERIOD / 2 - 20);
                    set_pins(to[2:0]);
                    #40;
                    set_pins(from[2:0]);
                    clocks(SETTLE);
                    if (output_changes != changes)
                        fail($sformatf("outputs moved on a one-sample pulse %b to %b",
                                       from[2:0], to[2:0]));
                    check_final(from[2:0]);
                end
    endtask

    // a second request inside the gap restarts it
    task automatic gap_restart();
        for (int delay = 1; delay <= GAP + 4; delay++) begin
            apply(3'b000);
            @(negedge clk);
            set_pins(3'b111);
            clocks(delay);
            set_pins(3'b010);
            clocks(SETTLE);
            check_final(3'b010);
        end
    endtask

    // seeded bursts of pin changes at arbitrary times
    task automatic bursts();
        #0.5;
        for (int burst = 0; burst < 300; burst++) begin
            int changes;
            changes = 1 + ($unsigned($random(seed)) % 4);
            for (int change = 0; change < changes; change++) begin
                #(($unsigned($random(seed)) % (12 * 100)) * PERIOD / 100);
                set_pins($random(seed));
            end
            clocks(SETTLE);
            check_final({mode, sel});
        end
    endtask

    initial begin
        set_pins(3'b000);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        checking = 1'b1;
        clocks(3);
        rst_n = 1'b1;
        clocks(SETTLE);
        check_final(3'b000);

        transitions();
        reset_release();
        skew_cases();
        glitches();
        gap_restart();
        bursts();

        $display("failures = %0d", failures);
        $finish;
    end

    // bound on simulated time
    initial begin
        #(PERIOD * 100000);
        fail("simulation did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
