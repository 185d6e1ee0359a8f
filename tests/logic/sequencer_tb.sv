`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime CLOCK_PERIOD = 5.0;
    localparam int OUTPUTS = 7;
    localparam int CODE_OUTPUT = 0;
    localparam int BLANK_OUTPUT = 1;
    localparam int RESET_OUTPUT = 2;
    localparam int CLEAR_OUTPUT = 4;
    localparam int CLOCKS = 256;
    localparam int EDGES = 8192;
    localparam realtime TOLERANCE = 0.001;

    typedef struct packed {
        logic code;
        logic blank;
        logic reset;
        logic strobe;
        logic clear;
        logic data;
        logic valid;
    } levels_t;

    // code blank reset strobe clear data valid
    localparam levels_t IN_RESET = 7'b0110100;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [2:0] chan = 3'd0;
    logic       decision = 1'b0;
    wire        code, blank, reset, strobe, clear, data, valid;

    sequencer dut (.*);

    levels_t outputs;
    assign outputs = {code, blank, reset, strobe, clear, data, valid};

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

    // clock
    always #(CLOCK_PERIOD / 2) clk = !clk;

    // extended m-sequence from its recurrence
    bit chips[64];

    initial begin
        for (int n = 0; n < 6; n++)
            chips[n] = 1'b1;
        for (int n = 6; n < 63; n++)
            chips[n] = chips[n - 6] ^ chips[n - 1];
        chips[63] = 1'b0;
    end

    function automatic bit code_bit(int channel, int chip);
        return chips[(chip + 8 * channel) % 64];
    endfunction

    // results by case
    string case_names[$];
    int    case_errors[$];

    function automatic void expect_that(string name, bit condition, string message);
        int found = -1;
        foreach (case_names[j])
            if (case_names[j] == name)
                found = j;
        if (found < 0) begin
            found = case_names.size();
            case_names.push_back(name);
            case_errors.push_back(0);
        end
        if (!condition) begin
            if (case_errors[found] < 5)
                $display("FAIL %s at %0.3f ns: %s", name, $realtime, message);
            case_errors[found]++;
        end
    endfunction

    // rising edges and the chan value each one samples
    int         edge_index = 0;
    realtime    rise_at[EDGES];
    realtime    fall_at[EDGES];
    logic [2:0] chan_at_edge[EDGES];

    always @(posedge clk) begin
        edge_index++;
        rise_at[edge_index] = $realtime;
        chan_at_edge[edge_index] = chan;
    end

    always @(negedge clk)
        fall_at[edge_index] = $realtime;

    // output edges
    levels_t previous_outputs;
    int      changes[OUTPUTS];
    realtime last_change[OUTPUTS];
    int      history_output[$];
    realtime history_at[$];
    logic    history_value[$];

    initial previous_outputs = outputs;

    always @(outputs) begin
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[OUTPUTS - 1 - i] !== previous_outputs[OUTPUTS - 1 - i]) begin
                changes[i]++;
                last_change[i] = $realtime;
                history_output.push_back(i);
                history_at.push_back($realtime);
                history_value.push_back(outputs[OUTPUTS - 1 - i]);
            end
        previous_outputs = outputs;
    end

    // release rule
    // rst_n rising at least a setup time before rising edge E1 is first sampled high at E1;
    // the synchroniser and the counter then make E1 + 2 the first clock 0.
    int zero_edge = -1;
    int released_edge = -1;

    always @(posedge rst_n) begin
        released_edge = edge_index + 1;
        zero_edge = released_edge + 2;
    end

    function automatic int period_start(int rise);
        return zero_edge + (rise - zero_edge) / CLOCKS * CLOCKS;
    endfunction

    function automatic logic [2:0] channel_of(int start);
        return chan_at_edge[start - 2];
    endfunction

    function automatic bit chan_moved(int start);
        for (int j = start - 1; j <= start + CLOCKS - 2; j++)
            if (chan_at_edge[j] !== channel_of(start))
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic int chip_after_fall(int clock);
        return (clock % 4 == 3 && clock != CLOCKS - 1) ? clock / 4 + 1 : clock / 4;
    endfunction

    // code from the falling edge in clock 255 of the period before to the falling edge in clock 1: that period's
    // chip 63, or low after a release; from there to chip 1's, the coming period's chip 63
    function automatic bit boundary_code(int start);
        return start == zero_edge ? 1'b0 : code_bit(channel_of(start - CLOCKS), 63);
    endfunction

    // decision from the analog latch
    int   strobes = 0;
    logic decided[EDGES];

    // the strobe rises at clock 0 of the next period
    always @(posedge strobe) begin
        strobes++;
        decided[period_start(edge_index - 1)] = strobes % 2;
        decision = 1'bx;
        #1 decision = strobes % 2;
    end

    always @(posedge clear)
        decision = 1'b0;

    // expected outputs after a clock edge
    logic expected_data = 1'b0;

    function automatic levels_t model(int rise, bit second_half);
        levels_t expected = IN_RESET;
        int      start, clock, channel;

        if (rst_n !== 1'b1 || zero_edge < 0)
            return expected;
        if (rise < zero_edge) begin
            expected.clear = rise < zero_edge - 1;
            return expected;
        end

        start = period_start(rise);
        clock = rise - start;
        channel = channel_of(start);
        expected.clear = 1'b0;
        // boundary: the code keeps the ending period's chip 63 state from the falling edge in clock 255 through the
        // strobe, which rises at the falling edge in clock 0, takes the coming period's at the falling edge in clock
        // 1, inside the reset, which runs from clock 1 to clock 3, and chip 1's at chip 1's blank; chip 0 is blanked
        expected.reset = clock == 1 || clock == 2 || (clock == 0 && start == zero_edge);
        expected.blank = clock <= 3 || (second_half ? clock % 4 == 3 : clock % 4 == 0);
        expected.strobe = second_half && clock == 0 && start > zero_edge;
        if (second_half)
            expected.code = clock == 0 ? boundary_code(start) : clock <= 2 ? code_bit(channel, 63)
                            : code_bit(channel, chip_after_fall(clock));
        else
            expected.code = clock <= 1 ? boundary_code(start) : clock <= 3 ? code_bit(channel, 63)
                            : code_bit(channel, chip_after_fall(clock - 1));
        expected.valid = clock == 2 && start > zero_edge && !chan_moved(start - CLOCKS);
        expected.data = expected_data;
        return expected;
    endfunction

    // edge and level check at every clock edge
    levels_t previous_expected = IN_RESET;

    task automatic check_slot(bit second_half);
        levels_t expected;
        realtime boundary;

        boundary = $realtime;
        #0.2;
        expected = model(edge_index, second_half);
        if (expected.valid && !second_half) begin
            expected_data = decided[period_start(edge_index) - CLOCKS];
            expected.data = expected_data;
        end
        if (rst_n === 1'b0)
            expected_data = 1'b0;

        for (int i = 0; i < OUTPUTS; i++) begin
            logic want, was, got;
            want = expected[OUTPUTS - 1 - i];
            was = previous_expected[OUTPUTS - 1 - i];
            got = outputs[OUTPUTS - 1 - i];
            if (rst_n !== 1'bx)
                expect_that("no unknown outputs after reset", !$isunknown(got), {name_of(i), " is unknown"});
            if (rst_n === 1'bx)
                continue;
            expect_that({name_of(i), " level"}, got === want,
                        $sformatf("%s is %b, expected %b (edge %0d, %s half)", name_of(i), got, want,
                                  edge_index, second_half ? "second" : "first"));
            if (want !== was)
                expect_that({name_of(i), " edge times"},
                            changes[i] == 1 && last_change[i] > boundary - TOLERANCE
                            && last_change[i] < boundary + TOLERANCE,
                            $sformatf("%s moved %0d times, last at %0.3f, expected once at %0.3f",
                                      name_of(i), changes[i], last_change[i], boundary));
            else
                expect_that({name_of(i), " edge times"}, changes[i] == 0,
                            $sformatf("%s moved %0d times, last at %0.3f", name_of(i), changes[i],
                                      last_change[i]));
            changes[i] = 0;
        end
        previous_expected = expected;
    endtask

    always @(posedge clk) check_slot(1'b0);
    always @(negedge clk) check_slot(1'b1);

    // asynchronous assertion of rst_n
    always @(negedge rst_n) begin
        realtime asserted;

        asserted = $realtime;
        zero_edge = -1;
        #0.1;
        expect_that("asynchronous reset", outputs === IN_RESET,
                    $sformatf("outputs %b 0.1 ns after rst_n fell", outputs));
        for (int i = 0; i < OUTPUTS; i++) begin
            if (changes[i] > 0)
                expect_that("asynchronous reset", changes[i] == 1 && last_change[i] == asserted,
                            $sformatf("%s moved %0d times", name_of(i), changes[i]));
            changes[i] = 0;
        end
        previous_expected = IN_RESET;
        expected_data = 1'b0;
    end

    // stimulus helpers
    task automatic wait_clock(int start, int clock);
        wait (edge_index >= start + clock);
    endtask

    task automatic release_reset(realtime setup);
        @(posedge clk);
        #(CLOCK_PERIOD - setup) rst_n = 1'b1;
        #0.1;
    endtask

    task automatic check_code(int start, int channel);
        for (int n = 1; n < 64; n++) begin
            wait_clock(start, 4 * n + 2);
            #3.0;
            expect_that($sformatf("code bits of channel %0d", channel),
                        code === code_bit(channel, n),
                        $sformatf("chip %0d is %b", n, code));
        end
    endtask

    // data_from is the first edge of the period whose decision data must hold, or -1 for none
    task automatic check_valid(string name, int start, bit wanted, int data_from);
        logic wanted_data;
        wait_clock(start, 2);
        #0.5;
        wanted_data = data_from < 0 ? 1'b0 : decided[data_from];
        expect_that(name, valid === wanted, $sformatf("valid is %b in clock 2", valid));
        expect_that(name, data === wanted_data, $sformatf("data is %b in clock 2", data));
    endtask

    function automatic void print_edges(realtime origin, realtime from, realtime to);
        foreach (history_at[j])
            if (history_at[j] >= origin + from && history_at[j] <= origin + to)
                $display("  %-6s %s %8.3f ns", name_of(history_output[j]),
                         history_value[j] ? "rises" : "falls", history_at[j] - origin);
    endfunction

    function automatic void print_chip_edges(int start);
        realtime earliest[4], latest[4];
        bit      seen[4];
        foreach (history_at[j]) begin
            realtime line, offset;
            int      chip;
            int      key;
            if (history_at[j] <= rise_at[start + 4] || history_at[j] > rise_at[start + CLOCKS - 1])
                continue;
            if (history_output[j] > BLANK_OUTPUT)
                continue;
            chip = int'((history_at[j] - rise_at[start]) / (4 * CLOCK_PERIOD));
            line = rise_at[start + 4 * chip];
            offset = history_at[j] - line;
            key = 2 * history_output[j] + history_value[j];
            if (!seen[key] || offset < earliest[key])
                earliest[key] = offset;
            if (!seen[key] || offset > latest[key])
                latest[key] = offset;
            seen[key] = 1'b1;
        end
        for (int key = 0; key < 4; key++)
            if (seen[key])
                $display("  %-6s %s %7.3f to %7.3f ns from the line edge", name_of(key / 2),
                         key % 2 ? "rises" : "falls", earliest[key], latest[key]);
    endfunction

    function automatic realtime first_edge_after(int output_index, logic value, realtime from);
        foreach (history_at[j])
            if (history_output[j] == output_index && history_value[j] === value && history_at[j] > from)
                return history_at[j];
        return -1.0;
    endfunction

    // scenario
    int first_start;
    int second_start;
    int passed = 0;
    int failed = 0;

    initial begin
        $timeformat(-9, 3, " ns", 10);

        // power-up in reset
        #1 rst_n = 1'b0;
        #0.2 expect_that("outputs in reset", outputs === IN_RESET, $sformatf("outputs %b", outputs));
        repeat (6) @(posedge clk);

        // release with 1 ns of setup
        release_reset(1.0);
        first_start = zero_edge;
        wait_clock(first_start, 0);
        #3.0;
        expect_that("release rule", reset === 1'b1 && blank === 1'b1,
                    "reset and blank must hold through clock 0");
        wait_clock(first_start, 5);
        expect_that("release rule", first_edge_after(CLEAR_OUTPUT, 1'b0, 0.0) == rise_at[released_edge + 1],
                    "clear must fall at E1 + 1");
        expect_that("release rule", first_edge_after(CODE_OUTPUT, 1'b1, 0.0) == fall_at[released_edge + 5],
                    "code must take chip 1 at the falling edge after E1 + 5");
        expect_that("release rule", first_edge_after(RESET_OUTPUT, 1'b0, 0.0) == rise_at[released_edge + 5],
                    "reset must fall at E1 + 5");
        expect_that("release rule", first_edge_after(BLANK_OUTPUT, 1'b0, 0.0) == fall_at[released_edge + 6],
                    "blank must fall at the falling edge after E1 + 6");
        check_valid("no valid for the first period", first_start, 1'b0, -1);
        check_valid("first valid in the second period", first_start + CLOCKS, 1'b1,
                    first_start);
        check_code(first_start + CLOCKS, 0);

        // chan change in the middle of the third period
        wait_clock(first_start + 2 * CLOCKS, 100);
        #1.3 chan = 3'd5;
        check_valid("no valid after a chan change", first_start + 3 * CLOCKS, 1'b0,
                    first_start + CLOCKS);
        check_code(first_start + 3 * CLOCKS, 5);
        check_valid("valid after a whole period on the new channel", first_start + 4 * CLOCKS, 1'b1,
                    first_start + 3 * CLOCKS);

        // two-clock chan glitch
        wait_clock(first_start + 4 * CLOCKS, 50);
        #1.3 chan = 3'd3;
        wait_clock(first_start + 4 * CLOCKS, 52);
        #1.3 chan = 3'd5;
        check_valid("no valid after a chan glitch", first_start + 5 * CLOCKS, 1'b0,
                    first_start + 3 * CLOCKS);
        check_valid("valid after a chan glitch period", first_start + 6 * CLOCKS, 1'b1,
                    first_start + 5 * CLOCKS);

        // chan changes seen in clock 255, and one clock too late for the next period
        wait_clock(first_start + 6 * CLOCKS, 253);
        #1.3 chan = 3'd6;
        check_valid("chan change in the last clock", first_start + 7 * CLOCKS, 1'b0,
                    first_start + 5 * CLOCKS);
        check_code(first_start + 7 * CLOCKS, 6);
        check_valid("chan change in the last clock", first_start + 8 * CLOCKS, 1'b1,
                    first_start + 7 * CLOCKS);
        wait_clock(first_start + 8 * CLOCKS, 254);
        #1.3 chan = 3'd5;
        check_valid("chan change after the last clock", first_start + 9 * CLOCKS, 1'b1,
                    first_start + 8 * CLOCKS);
        check_valid("chan change after the last clock", first_start + 10 * CLOCKS, 1'b0,
                    first_start + 8 * CLOCKS);
        check_valid("chan change after the last clock", first_start + 11 * CLOCKS, 1'b1,
                    first_start + 10 * CLOCKS);

        // reset asserted inside a blank, released with 4 ns of setup
        wait_clock(first_start + 11 * CLOCKS, 79);
        @(negedge clk);
        #1.0;
        expect_that("blank high before the reset", blank === 1'b1, "blank should be high in clock 79");
        rst_n = 1'b0;
        repeat (10) @(posedge clk);
        release_reset(4.0);
        second_start = zero_edge;
        check_valid("no valid for the first period", second_start, 1'b0, -1);
        check_valid("first valid in the second period", second_start + CLOCKS, 1'b1,
                    second_start);
        wait_clock(second_start + 2 * CLOCKS, 8);

        // measured edges
        $display("edges around clock 0 of the second period, from its rising edge:");
        print_edges(rise_at[first_start + CLOCKS], -5.0, 25.0);
        $display("edges of chips 1 to 63 in the second period:");
        print_chip_edges(first_start + CLOCKS);
        $display("edges after the first release, from E1:");
        print_edges(rise_at[released_edge], -5.0, 20.0);

        foreach (case_names[j]) begin
            if (case_errors[j] == 0)
                passed++;
            else
                failed++;
            $display("%-4s %s", case_errors[j] == 0 ? "ok" : "FAIL", case_names[j]);
        end
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
