`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam realtime CLOCK_PERIOD = 5.0;
    localparam realtime SAMPLE_DELAY = 0.5;
    localparam int CLOCKS = 256;
    localparam int OUTPUTS = 7;
    localparam int SHOWN = 20;
    localparam int FIRST_RUN = 3 * CLOCKS + 100;
    localparam int RESET_CLOCKS = 5;
    localparam int SECOND_RUN = 2 * CLOCKS + 8;

    // every edge from E1, a rising edge, to the last rising edge
    localparam int PLANNED_EDGES = 2 * (FIRST_RUN + RESET_CLOCKS + SECOND_RUN) - 1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [2:0] chan = 3'd5;
    logic       decision = 1'bx;
    wire        code, blank, reset, strobe, clear, data, valid;

    sequencer dut (.*);

    wire [OUTPUTS - 1:0] outputs = {code, blank, reset, strobe, clear, data, valid};

    function automatic string name_of(int i);
        case (i)
            0: return "code";
            1: return "blank";
            2: return "reset";
            3: return "strobe";
            4: return "clear";
            5: return "data";
            default: return "valid";
        endcase
    endfunction

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // latch: unknown at power-up, cleared by clear, a new decision a nanosecond after each strobe
    int strobes = 0;

    always @(clear)
        if (clear === 1'b1)
            decision = 1'b0;

    always @(posedge strobe)
        if (clear !== 1'b1) begin
            strobes++;
            decision = 1'bx;
            #1.0 decision = strobes % 2;
        end

    // samples after every clock edge once checking is set
    bit checking = 1'b0;
    int edges = 0;
    int samples = 0;
    int unknowns = 0;

    always @(clk)
        if (checking) begin
            #(SAMPLE_DELAY);
            edges++;
            for (int i = 0; i < OUTPUTS; i++) begin
                logic value;
                value = outputs[OUTPUTS - 1 - i];
                samples++;
                if ($isunknown(value)) begin
                    if (unknowns < SHOWN)
                        $display("unknown %s is %b at %0.3f ns", name_of(i), value, $realtime);
                    unknowns++;
                end
            end
        end

    initial begin
        // power-up with rst_n low, or unknown and then low
        if ($test$plusargs("start_x")) begin
            rst_n = 1'bx;
            #1.0 $display("outputs at start: %b", outputs);
            repeat (3) @(posedge clk);
            #1.3 rst_n = 1'b0;
        end else begin
            rst_n = 1'b0;
            #1.0 $display("outputs at start: %b", outputs);
        end

        // release 1 ns before E1, so the first edge after it is E1
        repeat (6) @(posedge clk);
        #(CLOCK_PERIOD - 1.0) rst_n = 1'b1;
        checking = 1'b1;
        repeat (FIRST_RUN) @(posedge clk);

        // asserted in mid-period and released again
        #1.7 rst_n = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        #(CLOCK_PERIOD - 1.0) rst_n = 1'b1;
        repeat (SECOND_RUN) @(posedge clk);
        #(SAMPLE_DELAY + 0.1) checking = 1'b0;

        $display("%0d strobes", strobes);
        $display("checked %0d of %0d clock edges, %0d output samples", edges, PLANNED_EDGES, samples);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
