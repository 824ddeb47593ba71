// Self-checking testbench of sar_logic with a behavioural comparator and CDAC.

`timescale 1ns / 1ps

module logic_tb;

    localparam real Half = 15.625 / 2.0;
    localparam real CheckDelay = 1.0;
    localparam real ActionDelay = 3.0;
    localparam real Settle = 0.5;
    localparam real DecisionDelay = 2.5;
    localparam real Pause = 1000.0;
    localparam int RandomConversions = 250;
    localparam int WarmUp = 2 * 16;
    localparam int ShownFailures = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       pd = 1'bx;
    logic       cmp = 1'bx;
    logic       sample, idle, strobe, sleep, en, lift, drdy;
    logic [9:0] dac, dout;

    sar_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .cmp   (cmp),
        .sample(sample),
        .idle  (idle),
        .strobe(strobe),
        .sleep (sleep),
        .en    (en),
        .lift  (lift),
        .dac   (dac),
        .dout  (dout),
        .drdy  (drdy)
    );

    int    seed = 1;
    int    checks = 0;
    int    failures = 0;
    int    conversions = 0;
    string scene = "power-up";

    function automatic string phase(input int low);
        if (low) return "low";
        return "high";
    endfunction

    function automatic string release_name(input int late);
        if (late) return "after the restart";
        return "while it was stopped";
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= ShownFailures) $display("fail: %s at %0.3f ns (%s)", what, $realtime, scene);
    endtask

    task automatic expect_bit(input string name, input logic actual, input logic due);
        checks++;
        if (actual !== due) fail($sformatf("%s is %b where %b is due", name, actual, due));
    endtask

    task automatic expect_code(input string name, input logic [9:0] actual, input logic [9:0] due);
        checks++;
        if (actual !== due) fail($sformatf("%s is %0d (%b) where %0d is due", name, actual, actual, due));
    endtask

    // input, sample and hold, DAC and comparator, in LSB of the input range
    // The comparator decides nothing on a strobe while the DAC is not driving (tracking, drivers
    // off, lift down or an unknown code), so it leaves cmp unknown and the code shows it.
    real vin = 0.0;
    real held = 0.0;

    always @(negedge sample) held = vin;

    function automatic real dac_level(input logic [9:0] code);
        real level;
        level = 0.0;
        for (int i = 0; i < 10; i++) if (code[i]) level += 2.0 ** i;
        return level;
    endfunction

    function automatic logic [9:0] code_of(input real level);
        if (level < 0.0) return 10'd0;
        if (level >= 1023.0) return 10'd1023;
        return 10'($rtoi(level));
    endfunction

    always @(posedge strobe) begin
        if (en === 1'b1 && lift === 1'b1 && sample === 1'b0 && !$isunknown(dac))
            cmp <= #DecisionDelay dac_level(dac) > held;
        else
            cmp <= #DecisionDelay 1'bx;
    end

    // reference model
    // We count rising edges since PD and RST_N were last both released. Edges 1 and 2 pass the
    // synchronizer and edge 3 starts cycle 0 of frame 0, which only tracks. Frame n from n = 1 on
    // samples on edge 7 + 16n, and loads DOUT and raises DRDY on edge 18 + 16n from n = 2 on
    // (WarmUp counts the cycles of frames 0 and 1).
    logic       held_down = 1'b1;
    int         since_release = 0;
    logic [9:0] code_due = 10'd0;
    logic [9:0] dout_due = 10'd0;
    logic       from_queue = 1'b0;
    logic       sampled_from_queue = 1'b0;
    real        converted;
    logic       load_edge = 1'b0;
    logic       clear_edge = 1'b0;
    logic       powered = 1'b0;
    int         strobes = 0;
    real        targets[$];

    function automatic real random_level();
        return real'($unsigned($random(seed)) % 1048576) / 1024.0;
    endfunction

    task automatic update_hold();
        if (pd !== 1'b0 || rst_n !== 1'b1) begin
            held_down = 1'b1;
            since_release = 0;
        end else if (held_down) begin
            held_down = 1'b0;
            since_release = 0;
        end
    endtask

    task automatic check_outputs();
        int   position;
        logic idle_due;
        position = since_release - 3;
        idle_due = held_down || since_release < 2;
        expect_bit("idle", idle, idle_due);
        expect_bit("sleep", sleep, idle_due);
        expect_bit("sample", sample, !idle_due && position >= 0 && (position < 16 || position % 16 < 4));
        expect_bit("strobe", strobe, clk && !idle_due && position >= 16 && position % 16 >= 5
                                     && position % 16 <= 14);
        expect_bit("DRDY", drdy, !held_down && position >= WarmUp && position % 16 == 15);
        expect_code("DOUT", dout, dout_due);

        // plates: all at VSS in idle, MSB drivers off and LSB and lift plates at VSS while
        // tracking (after the first half of cycle 0), drivers and lift on through the trials
        if (idle_due) begin
            expect_bit("en", en, 1'b1);
            expect_bit("lift", lift, 1'b0);
            expect_code("dac", dac, 10'd0);
        end else if (position >= 0 && position < 16) begin
            expect_bit("en", en, 1'b0);
            expect_bit("lift", lift, 1'b0);
            expect_code("dac", dac, 10'd0);
        end else if (position >= 0 && position % 16 >= 1 && position % 16 <= 3) begin
            expect_bit("en", en, 1'b0);
            expect_bit("lift", lift, 1'b0);
            expect_code("dac LSB part", {5'd0, dac[4:0]}, 10'd0);
        end else if (position >= 0 && position % 16 >= 5 && position % 16 <= 14) begin
            expect_bit("en", en, 1'b1);
            expect_bit("lift", lift, 1'b1);
        end
    endtask

    // the input for the coming cycle: the next target before a sampling edge, noise otherwise
    task automatic next_input();
        int position;
        position = since_release + 1 - 3;
        from_queue = 1'b0;
        if (held_down || position < 16 || position % 16 != 4) vin = random_level();
        else if (position < WarmUp) vin = real'(dout_due ^ 10'h3ff) + 0.5;
        else if (targets.size() > 0) begin
            vin = targets[0];
            from_queue = 1'b1;
        end else vin = random_level() * 1.01 - 5.0;
    endtask

    // one clock edge, returning ActionDelay after it
    task automatic half(input logic level);
        int position;
        if (level && !held_down) since_release++;
        position = since_release - 3;
        load_edge = level && !held_down && position >= WarmUp && position % 16 == 15;
        if (level && !held_down && position >= 0 && position % 16 == 4) strobes = 0;
        if (level && !held_down && position >= 16 && position % 16 == 4) begin
            code_due = code_of(vin);
            sampled_from_queue = from_queue;
        end
        if (load_edge) dout_due = code_due;

        clk = level;
        #CheckDelay;
        load_edge = 1'b0;
        check_outputs();

        if (level && !held_down && position >= 0 && position % 16 == 15) begin
            checks++;
            if (position < 16 && strobes != 0) fail($sformatf("%0d strobes in the tracking frame", strobes));
            if (position >= 16 && strobes != 10) fail($sformatf("%0d strobes in the frame where 10 are due", strobes));
            if (position >= WarmUp) begin
                conversions++;
                if (sampled_from_queue) converted = targets.pop_front();
            end
        end
        if (level) next_input();
        #(ActionDelay - CheckDelay);
    endtask

    task automatic rest();
        #(Half - ActionDelay);
    endtask

    task automatic tick();
        half(1'b1);
        rest();
        half(1'b0);
        rest();
    endtask

    // completes the current clock period, so the next call may start with a rising edge
    task automatic finish();
        rest();
        if (clk) begin
            half(1'b0);
            rest();
        end
    endtask

    task automatic frames(input int count);
        repeat (16 * count) tick();
    endtask

    // ticks until the next rising edge starts cycle `cycle` of a frame that may raise DRDY
    task automatic to_cycle(input int cycle);
        while (held_down || since_release - 2 < WarmUp || (since_release - 2) % 16 != cycle) tick();
    endtask

    // the rising edge that starts cycle `cycle`, and with `low` on to its falling edge
    task automatic stop_in(input int cycle, input int low);
        to_cycle(cycle);
        half(1'b1);
        if (low) begin
            rest();
            half(1'b0);
        end
    endtask

    task automatic set_pd(input logic level);
        pd = level;
        update_hold();
        #Settle;
        check_outputs();
    endtask

    task automatic set_rst_n(input logic level);
        if (level === 1'b0) begin
            dout_due = 10'd0;
            clear_edge = 1'b1;
        end
        rst_n = level;
        update_hold();
        #Settle;
        clear_edge = 1'b0;
        check_outputs();
    endtask

    always @(posedge strobe) strobes++;

    // DRDY and DOUT may move only where the model says so, which catches glitches between checks
    always @(posedge drdy) begin
        checks++;
        if (!load_edge) fail("DRDY rose where no conversion is due");
    end

    always @(dout) begin
        checks++;
        if (powered && !load_edge && !clear_edge) fail($sformatf("DOUT moved to %0d outside a load", dout));
    end

    // targets: both ends, out of range, exact codes and both sides of code boundaries
    int boundaries[$] = '{1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 33, 63, 64, 127, 128, 255, 256, 257, 341,
                          342, 511, 512, 513, 682, 683, 767, 768, 896, 960, 992, 1008, 1016, 1020,
                          1021, 1022, 1023};

    initial begin
        targets = '{-40.0, -1.0, -0.001, 0.0, 0.001, 0.5, 0.999, 1023.0, 1023.001, 1023.5,
                    1023.999, 1024.0, 1024.5, 1030.0, 1100.0};
        foreach (boundaries[i]) begin
            targets.push_back(boundaries[i] - 0.001);
            targets.push_back(boundaries[i]);
            targets.push_back(boundaries[i] + 0.001);
        end
        for (int i = 0; i < 10; i++) begin
            targets.push_back(real'(10'h3ff ^ (10'd1 << i)) + 0.999);
            targets.push_back(real'(10'h3ff ^ (10'd1 << i)) + 1.0);
        end
        repeat (RandomConversions) targets.push_back(random_level() * 1.02 - 10.0);
    end

    initial begin
        // power-up, reset and the first conversions
        #5;
        powered = 1'b1;
        set_rst_n(1'b0);
        set_pd(1'b0);
        repeat (3) tick();
        half(1'b1);
        set_rst_n(1'b1);
        finish();
        frames(6);

        // PD in every cycle and both clock phases
        for (int cycle = 0; cycle < 16; cycle++) begin
            for (int low = 0; low < 2; low++) begin
                scene = $sformatf("PD in cycle %0d, clock %s", cycle, phase(low));
                stop_in(cycle, low);
                set_pd(1'b1);
                finish();
                repeat (cycle % 4) tick();
                if (cycle % 2) begin
                    half(1'b1);
                    set_pd(1'b0);
                    finish();
                end else begin
                    set_pd(1'b0);
                    #ActionDelay;
                end
                frames(4);
            end
        end

        // clock stopped in either phase, and restarted
        for (int cycle = 0; cycle < 16; cycle++) begin
            for (int low = 0; low < 2; low++) begin
                scene = $sformatf("clock stopped %s in cycle %0d", phase(low), cycle);
                stop_in(cycle, low);
                #Pause;
                check_outputs();
                finish();
                frames(2);
            end
        end

        // PD with the clock stopped, released before or after the clock restarts
        for (int cycle = 0; cycle < 16; cycle += 3) begin
            for (int low = 0; low < 2; low++) begin
                for (int late = 0; late < 2; late++) begin
                    scene = $sformatf("PD with the clock stopped %s in cycle %0d, released %s", phase(low),
                                      cycle, release_name(late));
                    stop_in(cycle, low);
                    #100;
                    set_pd(1'b1);
                    #Pause;
                    if (!late) begin
                        set_pd(1'b0);
                        #Pause;
                        check_outputs();
                    end
                    finish();
                    if (late) begin
                        repeat (3) tick();
                        set_pd(1'b0);
                    end
                    frames(4);
                end
            end
        end

        // RST_N in mid-conversion: a short pulse with no clock edge, or held over a few clocks
        for (int cycle = 0; cycle < 16; cycle++) begin
            for (int low = 0; low < 2; low++) begin
                scene = $sformatf("RST_N in cycle %0d, clock %s", cycle, phase(low));
                stop_in(cycle, low);
                set_rst_n(1'b0);
                if (cycle % 2) begin
                    #1 set_rst_n(1'b1);
                    finish();
                end else begin
                    finish();
                    repeat (cycle % 5) tick();
                    set_rst_n(1'b1);
                end
                frames(4);
            end
        end

        // PD and RST_N overlapping, released in either order
        for (int order = 0; order < 2; order++) begin
            if (order) scene = "PD and RST_N overlapping, PD released last";
            else scene = "PD and RST_N overlapping, RST_N released last";
            to_cycle(9);
            half(1'b1);
            set_pd(1'b1);
            finish();
            tick();
            set_rst_n(1'b0);
            tick();
            if (order) begin
                set_rst_n(1'b1);
                repeat (2) tick();
                set_pd(1'b0);
            end else begin
                set_pd(1'b0);
                repeat (2) tick();
                set_rst_n(1'b1);
            end
            frames(4);
        end

        // PD raised again while its release passes the synchronizer
        for (int edges = 0; edges < 3; edges++) begin
            scene = $sformatf("PD raised again %0d edges after its release", edges);
            to_cycle(6);
            half(1'b1);
            set_pd(1'b1);
            finish();
            set_pd(1'b0);
            repeat (edges) tick();
            half(1'b1);
            set_pd(1'b1);
            finish();
            tick();
            set_pd(1'b0);
            frames(4);
        end

        // the remaining targets
        scene = "conversions";
        while (targets.size() > 0) tick();
        frames(2);

        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
