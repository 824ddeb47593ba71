// Icarus reset test of sar_logic: no output bit may stay unknown once RST_N is low.

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real Half = 15.625 / 2.0;
    localparam real Period = 2.0 * Half;
    localparam real Settle = 2.0;
    localparam real End = 3000.0;
    localparam int ShownCases = 20;

    // clock modes
    localparam int HeldLow = 0;
    localparam int HeldHigh = 1;
    localparam int HeldUnknown = 2;
    localparam int Floating = 3;
    localparam int Running = 4;
    localparam int Stopped = 5;

    // cases: held clocks by PD (low, high, unknown) and RST_N before (unknown, high), then
    // running and stopped clocks by PD (low, high, raised with RST_N) and history
    // (never reset, or reset, released and converting) at eight phases and cycles
    localparam int HeldCases = 4 * 3 * 2;
    localparam int RunningCases = 3 * 2 * 8;
    localparam int StoppedCases = 2 * 3 * 2;
    localparam int Cases = HeldCases + RunningCases + StoppedCases;

    int unknown_outputs = 0;
    int reset_checks = 0;
    int finished = 0;
    int shown = 0;

    function automatic string clock_name(input int mode);
        case (mode)
            HeldLow: return "clock held low";
            HeldHigh: return "clock held high";
            HeldUnknown: return "clock unknown";
            Floating: return "clock floating";
            Running: return "clock running";
            default: return "clock stopped";
        endcase
    endfunction

    function automatic string pd_name(input int mode, input bit held);
        if (mode == 0) return "PD low";
        if (mode == 1) return "PD high";
        if (held) return "PD unknown";
        return "PD raised with RST_N";
    endfunction

    function automatic string history_name(input int history);
        if (history) return "after an earlier reset";
        return "first reset";
    endfunction

    // names of the unknown outputs, in the order {sample, idle, strobe, sleep, en, lift, dac, dout, drdy}
    function automatic string unknown_names(input logic [26:0] outputs);
        string names;
        names = "";
        if ($isunknown(outputs[26])) names = {names, " sample"};
        if ($isunknown(outputs[25])) names = {names, " idle"};
        if ($isunknown(outputs[24])) names = {names, " strobe"};
        if ($isunknown(outputs[23])) names = {names, " sleep"};
        if ($isunknown(outputs[22])) names = {names, " en"};
        if ($isunknown(outputs[21])) names = {names, " lift"};
        if ($isunknown(outputs[20:11])) names = {names, " dac"};
        if ($isunknown(outputs[10:1])) names = {names, " dout"};
        if ($isunknown(outputs[0])) names = {names, " drdy"};
        return names.substr(1, names.len() - 1);
    endfunction

    task automatic inspect(input int index, input string label, input real after, input logic [26:0] outputs);
        int unknown;
        unknown = 0;
        for (int i = 0; i < 27; i++) if ($isunknown(outputs[i])) unknown++;
        reset_checks++;
        unknown_outputs += unknown;
        if (unknown > 0 && shown < ShownCases) begin
            shown++;
            $display("unknown: %0d output bits (%s) %0.1f ns after reset in case %0d, %s",
                     unknown, unknown_names(outputs), after, index, label);
        end
    endtask

    for (genvar index = 0; index < Cases; index++) begin : cases
        localparam bit Held = index < HeldCases;
        localparam bit Stop = index >= HeldCases + RunningCases;
        localparam int Local = Held ? index : Stop ? index - HeldCases - RunningCases : index - HeldCases;
        localparam int ClockMode = Held ? Local / 6 : Stop ? Stopped : Running;
        localparam int PdMode = Local / 2 % 3;
        localparam int History = Local % 2;
        localparam int Phase = Held ? 0 : Local / 6;
        localparam real AssertAt = Held ? 200.0 : Half + Period * (25 + 3 * Phase) + Phase * Period / 8.0;

        logic       clk, rst_n, pd, cmp;
        logic       sample, idle, strobe, sleep, en, lift, drdy;
        logic [9:0] dac, dout;
        string      label;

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

        // clock
        // A stopped clock runs until 5 ns before the reset and then rests at the level given by Phase.
        initial begin
            case (ClockMode)
                HeldLow: clk = 1'b0;
                HeldHigh: clk = 1'b1;
                HeldUnknown: clk = 1'bx;
                Floating: clk = 1'bz;
                default: begin
                    clk = 1'b0;
                    while (ClockMode == Running || $realtime < AssertAt - 5.0) #Half clk = ~clk;
                    clk = Phase[0];
                end
            endcase
        end

        // stimulus and checks
        // The comparator output stays unknown throughout, so a converting case fills the
        // SAR register and DOUT with unknowns that the reset must clear.
        initial begin
            label = $sformatf("%s, %s, %s", clock_name(ClockMode), pd_name(PdMode, Held),
                              history_name(History));
            cmp = 1'bx;
            case (PdMode)
                0: pd = 1'b0;
                1: pd = 1'b1;
                default: pd = Held ? 1'bx : 1'b0;
            endcase

            if (History == 1 && !Held) begin
                #20 rst_n = 1'b0;
                #30 rst_n = 1'b1;
            end else if (History == 1) begin
                #20 rst_n = 1'b1;
            end

            #(AssertAt - $realtime);
            rst_n = 1'b0;
            if (PdMode == 2 && !Held) pd = 1'b1;

            #Settle inspect(index, label, Settle, {sample, idle, strobe, sleep, en, lift, dac, dout, drdy});
            #20 inspect(index, label, Settle + 20.0, {sample, idle, strobe, sleep, en, lift, dac, dout, drdy});
            #200 inspect(index, label, Settle + 220.0, {sample, idle, strobe, sleep, en, lift, dac, dout, drdy});
            finished++;
        end
    end

    initial begin
        #End;
        if (finished != Cases) begin
            $display("fail: %0d of %0d reset cases finished", finished, Cases);
        end else begin
            $display("reset_checks = %0d", reset_checks);
            $display("unknown_outputs = %0d", unknown_outputs);
        end
        $finish;
    end

endmodule
