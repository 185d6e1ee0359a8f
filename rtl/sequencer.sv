`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] chan,
    input  logic       decision,
    output logic       code,
    output logic       blank,
    output logic       reset,
    output logic       strobe,
    output logic       clear,
    output logic       data,
    output logic       valid
);

    // a[n + 6] = a[n] ^ a[n + 5] from six ones, then one low chip
    // chip 0 is the leftmost bit
    localparam logic [0:63] CHIPS = 64'hFD59BB49C5E51840;

    logic [1:0] release_sync;
    logic       ready;
    logic [7:0] count;
    logic [7:0] ahead;
    logic       last_clock;
    logic       first_clock;
    logic [2:0] chan_meta;
    logic [2:0] chan_sync;
    logic [2:0] channel;
    logic [2:0] next_channel;
    logic       started;
    logic       moved;
    logic       whole;
    logic [5:0] chip_ahead;
    logic [7:0] chip_codes;
    logic       code_next;
    logic       boundary;
    logic       blank_edge;
    logic       blank_hold;
    logic       strobe_rise;

    // reset synchroniser
    // rst_n rising a setup time before rising edge E1, and a hold time after the edge before
    // it, is sampled at E1 and raises ready after E1 + 1. count is still held at 255 at
    // E1 + 1, so E1 + 2 is the first clock 0.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign ready = release_sync[1];
    assign clear = !ready;

    // period counter
    assign ahead = count + 8'd1;

    // first_clock is count == 0 from a flop, so that the code's load at clock 0 adds no load to the strobe's decode
    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            count       <= 8'd255;
            last_clock  <= 1'b1;
            first_clock <= 1'b0;
        end else begin
            count       <= ahead;
            last_clock  <= ahead == 8'd255;
            first_clock <= last_clock;
        end

    // channel synchroniser
    always_ff @(posedge clk) begin
        chan_meta <= chan;
        chan_sync <= chan_meta;
    end

    // channel and period qualification
    assign next_channel = last_clock ? chan_sync : channel;

    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            channel <= 3'd0;
            started <= 1'b0;
            moved   <= 1'b0;
            whole   <= 1'b0;
        end else if (last_clock) begin
            channel <= chan_sync;
            whole   <= started && !moved && chan_sync == channel;
            started <= 1'b1;
            moved   <= 1'b0;
        end else if (chan_sync != channel) begin
            moved <= 1'b1;
        end

    // period boundary
    // the blank rises at the falling edge in clock 255, the strobe rises a whole blank later at the falling edge in
    // clock 0, and the reset shorts the capacitors from clock 1 to clock 3. the code keeps the ending period's chip
    // 63 state through the blank and the strobe, so nothing swaps while the latch reads, takes the coming period's
    // chip 63 state at the falling edge in clock 1, inside the reset, and takes chip 1's state at chip 1's own
    // blank. chip 0 stays blanked. every period, after a release or a change of channel as well, therefore starts
    // at the reset's opening and ends at its strobe in its own chip 63 state, and integrates an even count of swaps.
    // timing exception: launched from the rising edge in the middle of the boundary blank, so the strobe falls and
    // the capacitors are shorted only after the latch has decided.
    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            reset      <= 1'b1;
            blank_hold <= 1'b1;
        end else begin
            reset      <= count == 8'd0 || count == 8'd1 || (reset && last_clock);
            blank_hold <= last_clock || count == 8'd0 || count == 8'd1 || count == 8'd2;
        end

    // code for the coming falling edge
    // after the falling edge in clock c the code belongs to the chip that holds clock c + 1, except in clocks 255 to
    // 2: code_next keeps its value while boundary is set, so the code keeps the ending period's chip 63 state (low
    // after a reset) in clocks 255 and 0, and code_next is loaded with the coming channel's chip 63 at the rising
    // edge of clock 1, so the code holds that state in clocks 1 and 2. channel holds the coming channel from the
    // rising edge of clock 0.
    // the look-up is registered on the rising edge so that no logic sits in the half-clock path. the look-up starts
    // two clocks ahead, so that last_clock only selects a channel. chip_ahead holds the chip for the falling edge two
    // clocks on, and chip_codes holds that chip of every channel a clock later. neither has a reset, because count
    // held at 255 in reset gives chip 0.
    assign boundary = count == 8'd254 || last_clock || count == 8'd0 || count == 8'd1;

    // chip 63 of each channel: chip n of channel k is CHIPS[n + 8 k], modulo 64
    function automatic logic last_chip(logic [2:0] k);
        return CHIPS[6'(8 * k + 63)];
    endfunction

    always_ff @(posedge clk) begin
        chip_ahead <= count[7:2] + 6'd1;
        for (int k = 0; k < 8; k++)
            chip_codes[k] <= CHIPS[chip_ahead + 6'(8 * k)];
    end

    always_ff @(posedge clk or negedge ready)
        if (!ready)
            code_next <= 1'b0;
        else if (first_clock)
            code_next <= last_chip(channel);
        else if (!boundary)
            code_next <= chip_codes[next_channel];

    // code, blank and strobe rise
    // timing exception: launched from the falling edge half a clock before each line edge,
    // so the blank is centred on the line edge and the code moves at its start.
    always_ff @(negedge clk or negedge ready)
        if (!ready) begin
            blank_edge  <= 1'b1;
            strobe_rise <= 1'b0;
            code        <= 1'b0;
        end else begin
            blank_edge  <= count[1:0] == 2'd3;
            strobe_rise <= count == 8'd0;
            code        <= code_next;
        end

    // blank_edge and blank_hold are both set in reset, so blank cannot glitch low while the flops are being forced.
    // blank_hold joins chip 0's blank to chip 1's, from clock 0 to the rising edge of clock 4.
    assign blank = blank_edge || blank_hold;

    // the strobe falls with the reset at the rising edge of clock 1
    assign strobe = strobe_rise && !reset;

    // decision register
    // timing exception: the latch output moves after the strobe rise at the falling edge in
    // clock 0 and is sampled at clock 2, 7.5 ns later, so the path needs a multicycle constraint.
    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            data  <= 1'b0;
            valid <= 1'b0;
        end else begin
            valid <= count == 8'd1 && whole;
            if (count == 8'd1 && whole)
                data <= decision;
        end

endmodule
