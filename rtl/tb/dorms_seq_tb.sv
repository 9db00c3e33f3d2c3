// ==========================================================================
// dorms_seq_tb.sv  self-checking sequencer testbench with detector model
// ==========================================================================
`timescale 1ns / 1ps

module dorms_seq_tb;

    localparam real PERIOD_NS   = 100.0;
    localparam int  CYCLE_LIMIT = 20000;

    localparam int  SYNC_EDGES  = 2;
    localparam int  WAIT_CYCLES = 128;
    localparam int  DECISIONS   = 8;
    localparam int  CMP_LATENCY = 2;
    localparam int  PASS_MIN    = 5;
    localparam int  LEVELS      = 3;
    localparam int  LEVEL_EDGES = WAIT_CYCLES + DECISIONS;
    localparam int  DONE_EDGE   = SYNC_EDGES + 1 + LEVELS * LEVEL_EDGES;

    localparam real ITEST_UA    = 25.0;
    localparam real CMP_DELAY   = 2.0;

    logic       tclk     = 1'b0;
    logic       test_en  = 1'b0;
    logic       cmp      = 1'b0;
    logic [2:0] sel;
    logic       chop;
    logic       ten;
    logic [2:0] pass;
    logic       done;

    dorms_seq dut (
        .clk     (tclk),
        .test_en (test_en),
        .cmp     (cmp),
        .sel     (sel),
        .chop    (chop),
        .ten     (ten),
        .pass    (pass),
        .done    (done)
    );

    // ======================================================================
    // Tester clock
    // ======================================================================
    // The clock only ever toggles on a 50 ns grid, so the checks at 25 ns
    // past the grid and the enable changes at 10 ns past it never race an edge.

    logic clock_on = 1'b1;

    initial forever begin
        #(PERIOD_NS / 2);
        if (clock_on) tclk = ~tclk;
    end

    // ======================================================================
    // Reference schedule
    // ======================================================================
    // edges counts the rising TCLK edges since TEST_EN rose. Every expected
    // output is a function of it and of the comparator decisions seen on CMP.

    int   edges = 0;
    logic seen [0:1023];

    always @(posedge tclk)
        if (test_en) begin
            edges = edges + 1;
            if (edges <= 1023) seen[edges] = cmp;
        end

    always @(negedge test_en) edges = 0;

    function automatic int level_end(input int level);
        return SYNC_EDGES + 1 + (level + 1) * LEVEL_EDGES;
    endfunction

    function automatic int expected_level(input int count);
        if (count < SYNC_EDGES + 1 || count >= DONE_EDGE) return -1;
        return (count - SYNC_EDGES - 1) / LEVEL_EDGES;
    endfunction

    // decisions counted by a level: the last DECISIONS edges of the level,
    // each taking CMP as it was CMP_LATENCY edges before
    function automatic int decisions_high(input int level);
        int high;
        high = 0;
        for (int edge_index = level_end(level) - DECISIONS + 1 - CMP_LATENCY;
             edge_index <= level_end(level) - CMP_LATENCY; edge_index++)
            if (seen[edge_index] === 1'b1) high++;
        return high;
    endfunction

    function automatic logic [2:0] expected_sel(input int count);
        int level;
        level = expected_level(count);
        return level < 0 ? 3'b000 : 3'b001 << level;
    endfunction

    function automatic logic expected_chop(input int count);
        return count > SYNC_EDGES && (count - SYNC_EDGES) % 2 == 1;
    endfunction

    function automatic logic [2:0] expected_pass(input int count);
        logic [2:0] bits;
        bits = 3'b000;
        for (int level = 0; level < LEVELS; level++)
            if (count >= level_end(level) && decisions_high(level) >= PASS_MIN) bits[level] = 1'b1;
        return bits;
    endfunction

    // ======================================================================
    // Detector and comparator model
    // ======================================================================
    // The reading settles toward the selected test current with its own time
    // constant, in time rather than in cycles, so it keeps settling while the
    // clock is stopped. The comparator offset changes sign with CHOP, as a
    // residue of the chopped current at the taps would, so decisions near the
    // threshold alternate.

    real     reading_ua = 0.0;
    real     target_ua  = 0.0;
    real     settle_ns  = 1000.0;
    real     offset_ua  = 0.25;
    realtime updated    = 0;
    real     fraction [LEVELS];

    function automatic int units(input logic [2:0] code);
        return (code[0] === 1'b1 ? 1 : 0) + (code[1] === 1'b1 ? 2 : 0) + (code[2] === 1'b1 ? 4 : 0);
    endfunction

    task automatic settle;
        reading_ua = target_ua + (reading_ua - target_ua) * $exp(-($realtime - updated) / settle_ns);
        updated    = $realtime;
    endtask

    always @(sel or ten) begin
        settle();
        target_ua = (ten === 1'b1) ? ITEST_UA * units(sel) : 0.0;
    end

    // The tester sets ITH for each level from its own schedule, between
    // clock edges, and the level code scales it as it scales ITEST.
    real ith_ua = 0.0;

    initial begin
        #(PERIOD_NS / 4);
        forever begin
            ith_ua = expected_level(edges) < 0 ? 0.0 : fraction[expected_level(edges)] * ITEST_UA;
            #(PERIOD_NS / 2);
        end
    end

    always @(posedge tclk) begin
        settle();
        cmp <= #(CMP_DELAY) (reading_ua + (chop === 1'b1 ? offset_ua : -offset_ua) > ith_ua * units(sel));
    end

    // ======================================================================
    // Checker
    // ======================================================================
    // An output bit that stays wrong over consecutive checks counts as one
    // failure, so a wrong pass bit is reported once and not at every check
    // until reset.

    localparam int OUTPUTS = 9;

    int                 failures = 0;
    string              case_name;
    logic               checking = 1'b0;
    logic [OUTPUTS-1:0] wrong    = '0;

    `include "dorms_seq_outputs.svh"

    task automatic compare(input logic [OUTPUTS-1:0] actual, input logic [OUTPUTS-1:0] expected);
        for (int index = 0; index < OUTPUTS; index++)
            if (actual[index] !== expected[index]) begin
                if (!wrong[index]) begin
                    failures++;
                    $display("FAIL %s: %s is %b, expected %b, %0d edges after TEST_EN rose, at %0.0f ns",
                             case_name, bit_name(index), actual[index], expected[index], edges, $realtime);
                end
                wrong[index] = 1'b1;
            end else begin
                wrong[index] = 1'b0;
            end
    endtask

    initial begin
        #(PERIOD_NS / 4);
        forever begin
            if (checking)
                compare({sel, chop, ten, pass, done},
                        {expected_sel(edges), expected_chop(edges), expected_sel(edges) != 3'b000,
                         expected_pass(edges), edges >= DONE_EDGE});
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        #(CYCLE_LIMIT * PERIOD_NS);
        $fatal(1, "cycle limit of %0d TCLK periods reached in %s", CYCLE_LIMIT, case_name);
    end

    // ======================================================================
    // Case steps
    // ======================================================================

    int planned [LEVELS];

    // a new part: its settling time constant and chop offset
    task automatic begin_case(input string name, input real settle_us, input real chop_offset_ua);
        if (test_en) begin
            @(posedge tclk);
            #10 test_en = 1'b0;
        end
        #(PERIOD_NS);
        case_name  = name;
        settle_ns  = settle_us * 1000.0;
        offset_ua  = chop_offset_ua;
        reading_ua = 0.0;
        updated    = $realtime;
        wrong      = '0;
    endtask

    // threshold fractions of ITEST and the high decisions they must give
    task automatic thresholds(input real first, input real second, input real third,
                          input int high_first, input int high_second, input int high_third);
        fraction[0] = first;
        fraction[1] = second;
        fraction[2] = third;
        planned[0]  = high_first;
        planned[1]  = high_second;
        planned[2]  = high_third;
    endtask

    task automatic hold_reset(input int cycles);
        if (test_en) begin
            @(posedge tclk);
            #10 test_en = 1'b0;
        end
        repeat (cycles) @(posedge tclk);
        checking = 1'b1;
    endtask

    task automatic enable;
        @(negedge tclk);
        #10 test_en = 1'b1;
    endtask

    task automatic run_to(input int count);
        while (edges < count) @(posedge tclk);
    endtask

    task automatic drop_at(input int count);
        run_to(count);
        #10 test_en = 1'b0;
    endtask

    task automatic stop_clock(input logic level, input real stop_ns);
        if (level) @(posedge tclk);
        else       @(negedge tclk);
        clock_on = 1'b0;
        #(stop_ns + 10) clock_on = 1'b1;
    endtask

    // A planned count that the model did not give means the case did not
    // test what it names, so it counts as a failure of the bench.
    task automatic check_levels;
        for (int level = 0; level < LEVELS; level++)
            if (decisions_high(level) != planned[level]) begin
                failures++;
                $display("FAIL %s: level %0d saw %0d high decisions of %0d, the case plans %0d",
                         case_name, level + 1, decisions_high(level), DECISIONS, planned[level]);
            end
    endtask

    task automatic full_sequence;
        enable();
        run_to(DONE_EDGE + 20);
        check_levels();
    endtask

    // ======================================================================
    // Cases
    // ======================================================================

    initial begin

        // readings above and below each threshold
        begin_case("above_every_threshold", 1.0, 0.25);
        thresholds(0.85, 0.85, 0.85, 8, 8, 8);
        hold_reset(10);
        full_sequence();

        begin_case("below_every_threshold", 1.0, 0.25);
        thresholds(1.15, 1.15, 1.15, 0, 0, 0);
        hold_reset(10);
        full_sequence();

        begin_case("alternate_101", 1.0, 0.25);
        thresholds(0.8, 1.25, 0.8, 8, 0, 8);
        hold_reset(10);
        full_sequence();

        begin_case("alternate_010", 1.0, 0.25);
        thresholds(1.25, 0.8, 1.25, 0, 8, 0);
        hold_reset(10);
        full_sequence();

        // split decisions
        begin_case("split_four_four", 1.0, 0.25);
        thresholds(1.0, 1.0, 1.0, 4, 4, 4);
        hold_reset(10);
        full_sequence();

        // The reading still rises through the threshold band during the
        // decisions, which gives 5-3 at the outer levels and 4-4 at the
        // middle one. A window one edge early fails the outer levels and one
        // edge late passes the middle one.
        begin_case("split_drifting", 6.0, 0.1);
        thresholds(0.88244, 0.93623, 0.93791, 5, 4, 5);
        hold_reset(10);
        full_sequence();

        // TEST_EN dropped in mid-sequence
        begin_case("enable_drop_wait", 1.0, 0.25);
        thresholds(0.85, 0.85, 0.85, 8, 8, 8);
        hold_reset(10);
        enable();
        drop_at(200);
        hold_reset(10);
        thresholds(1.15, 0.85, 1.15, 0, 8, 0);
        full_sequence();

        begin_case("enable_drop_decisions", 1.0, 0.25);
        thresholds(0.85, 0.85, 0.85, 8, 8, 8);
        hold_reset(10);
        enable();
        drop_at(level_end(2) - 3);
        hold_reset(3);
        thresholds(0.85, 1.15, 1.0, 8, 0, 4);
        full_sequence();

        begin_case("enable_drop_done", 1.0, 0.25);
        thresholds(0.85, 0.85, 0.85, 8, 8, 8);
        hold_reset(10);
        full_sequence();
        hold_reset(5);
        thresholds(1.15, 1.15, 0.85, 0, 0, 8);
        full_sequence();

        begin_case("enable_short", 1.0, 0.25);
        hold_reset(10);
        enable();
        drop_at(1);
        hold_reset(2);
        enable();
        drop_at(SYNC_EDGES + 1);
        hold_reset(2);
        thresholds(0.85, 1.15, 0.85, 8, 0, 8);
        full_sequence();

        // stopped clock
        begin_case("clock_stop", 1.0, 0.25);
        thresholds(0.85, 1.15, 0.85, 8, 0, 8);
        hold_reset(10);
        enable();
        run_to(1);
        stop_clock(1'b0, 1000.0);
        run_to(60);
        stop_clock(1'b1, 3000.0);
        run_to(level_end(1) - 4);
        stop_clock(1'b0, 2000.0);
        run_to(DONE_EDGE - 1);
        stop_clock(1'b0, 5000.0);
        run_to(DONE_EDGE + 20);
        check_levels();
        hold_reset(5);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
