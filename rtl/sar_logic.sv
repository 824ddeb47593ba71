// SAR and conversion control for the 10-bit split-CDAC converter.
// A 4-bit counter runs one frame every 16 clocks: four cycles of tracking, the sampling
// edge at the start of cycle 4, then one bit a cycle with the comparator strobed on the
// rising edge and its decision taken on the falling edge. DOUT and DRDY load at cycle 15.
// Power-down and reset force the idle state, and sleep, at once and leave it through two flops.
// The first two frames after idle are a warm-up: the first only tracks, and the second converts but
// raises no DRDY and leaves DOUT alone.

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       sample,
    output logic       idle,
    output logic       strobe,
    output logic       sleep,
    output logic       en,
    output logic       lift,
    output logic [9:0] dac,
    output logic [9:0] dout,
    output logic       drdy
);

    localparam logic [3:0] LastTrack = 4'd3;
    localparam logic [3:0] SampleCycle = 4'd4;
    localparam logic [3:0] LastBit = 4'd14;
    localparam logic [3:0] DoneCycle = 4'd15;

    // power-down synchronizer
    // PD sets both flops without a clock, so power-down takes effect even when the
    // clock is stopped together with PD; only the release waits for two edges.
    // Reset sets them too, so the macro sleeps in reset and leaves it like a power-down.
    logic pd_meta, pd_sync, pd_set;

    assign pd_set = pd | ~rst_n;

    always_ff @(posedge clk or posedge pd_set) begin
        if (pd_set) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end

    assign idle  = pd_sync;
    assign sleep = pd_sync;

    // cycle counter, parked at 15 while idle
    logic [3:0] cycle;
    logic       frame;
    logic [1:0] warm;

    always_ff @(posedge clk or posedge idle) begin
        if (idle) begin
            cycle  <= DoneCycle;
            sample <= 1'b0;
            drdy   <= 1'b0;
            warm   <= 2'b00;
        end else begin
            cycle  <= cycle + 4'd1;
            sample <= (cycle == DoneCycle) || (cycle < LastTrack) || !warm[0];
            drdy   <= (cycle == LastBit) && frame && warm[1];
            if (cycle == LastBit) warm <= {warm[0], 1'b1};
        end
    end

    // warm-up frames
    // Leaving idle, every plate jumps from VSS to the input and pushes charge into vcm. The first
    // frame keeps the top switches closed for 20 cycles, so that the OTA settles vcm with the tops on
    // it. In steady running, though, the lift and code charge of each frame hold vcm a few millivolts
    // lower at the sample, so the second frame converts once to reach that state. A single converting
    // frame straight from idle left vcm 17 mV off at the next sample at ss_cold.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout <= 10'd0;
        else if (cycle == LastBit && frame && warm[1]) dout <= dac;
    end

    // bit trials on the falling edge
    // In idle every plate goes to VSS (en high, code zero) while the top switches stay closed.
    // At the end of a frame the MSB drivers let go first, with the code held, and the lift and
    // LSB plates return to VSS half a cycle into tracking, once the top switches are closed.
    // Releasing them all on one edge races in the decode and pulls the floating tops below ground.
    // The comparator output is high when the DAC is above the input, so a bit is kept on a low.
    logic strobe_en;

    always_ff @(negedge clk or posedge idle) begin
        if (idle) begin
            en        <= 1'b1;
            lift      <= 1'b0;
            dac       <= 10'd0;
            frame     <= 1'b0;
            strobe_en <= 1'b0;
        end else if (cycle == SampleCycle && warm[0]) begin
            en        <= 1'b1;
            lift      <= 1'b1;
            dac       <= 10'b10_0000_0000;
            frame     <= 1'b1;
            strobe_en <= 1'b1;
        end else if (frame && cycle > SampleCycle && cycle <= LastBit) begin
            dac       <= trial(dac, LastBit - cycle, ~cmp);
            strobe_en <= cycle != LastBit;
        end else if (cycle == DoneCycle) begin
            en        <= 1'b0;
            frame     <= 1'b0;
            strobe_en <= 1'b0;
        end else if (cycle == 4'd0) begin
            lift <= 1'b0;
            dac  <= 10'd0;
        end
    end

    // comparator clock, gated while the clock is low so it cannot glitch
    assign strobe = clk & strobe_en;

    function automatic logic [9:0] trial(input logic [9:0] code, input logic [3:0] bit_index,
                                         input logic keep);
        logic [9:0] next;
        next = code;
        next[bit_index] = keep;
        if (bit_index != 4'd0) next[bit_index - 4'd1] = 1'b1;
        return next;
    endfunction

endmodule
