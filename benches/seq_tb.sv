`timescale 1ns/1ps

module seq_tb;

    localparam realtime PERIOD = 100.0;

    // One edge puts ref_ok into the synchroniser, three more fill the held samples, and the
    // release comes on the edge after those.
    localparam int RELEASE_EDGES = 5;

    localparam int DATASHEET_COUNT = 16;
    localparam real VDDA_ON = 1.8;
    localparam real VDDA_DIP = 1.4;

    localparam int REF_OK = 0;
    localparam int STUP_REL = 1;
    localparam int BUF_EN = 2;
    localparam int READY = 3;

    localparam int DETECTING = 0;
    localparam int COUNTING = 1;
    localparam int AWAKE = 2;

    // pins start unknown, as at power-on
    logic clk = 1'b0;
    logic en = 1'bx;
    logic pd = 1'bx;
    logic [5:0] count = DATASHEET_COUNT;
    real vdda = VDDA_ON;

    logic ready, ref_ok, stup_rel, buf_en;
    real vref, vline, iout, isupply;

    menbias_model dut (
        .clk(clk), .en(en), .pd(pd), .count(count), .vdda(vdda),
        .ready(ready), .ref_ok(ref_ok), .stup_rel(stup_rel), .buf_en(buf_en),
        .vref(vref), .vline(vline), .iout(iout), .isupply(isupply)
    );

    // Clock edges fall on a quarter nanosecond and every stimulus on three quarters, so that
    // the model's 1 ns steps and the bench's changes never share a time step with a clock edge.
    initial begin
        #30.25;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // clock edges
    int edges = 0;
    realtime edge_at = 0.0;
    always @(posedge clk) begin
        edges++;
        edge_at = $realtime;
    end

    // edges of the outputs
    int rises[4];
    int falls[4];
    int rise_edge[4];
    int fall_edge[4];
    realtime rise_at[4];
    realtime fall_at[4];
    int base[4];

    task automatic note_rise(input int line);
        rises[line]++;
        rise_edge[line] = edges;
        rise_at[line] = $realtime;
    endtask

    task automatic note_fall(input int line);
        falls[line]++;
        fall_edge[line] = edges;
        fall_at[line] = $realtime;
    endtask

    always @(posedge ref_ok) note_rise(REF_OK);
    always @(negedge ref_ok) note_fall(REF_OK);
    always @(posedge stup_rel) note_rise(STUP_REL);
    always @(negedge stup_rel) note_fall(STUP_REL);
    always @(posedge buf_en) note_rise(BUF_EN);
    always @(negedge buf_en) note_fall(BUF_EN);
    always @(posedge ready) note_rise(READY);
    always @(negedge ready) note_fall(READY);

    function automatic string line_name(input int line);
        case (line)
            REF_OK: return "ref_ok";
            STUP_REL: return "stup_rel";
            BUF_EN: return "buf_en";
            default: return "ready";
        endcase
    endfunction

    task automatic mark();
        for (int line = 0; line < 4; line++) base[line] = rises[line];
    endtask

    // gated clock in power-down
    // A rising edge of the gated clock while pd is high is a toggle. Its fall in the step where
    // pd rises is the gate closing, and its rise in the step where pd falls is the gate opening.
    int gated_rises_in_pd = 0;
    int clock_edges_in_pd = 0;
    always @(posedge dut.sequencer.gated_clk)
        if (pd === 1'b1) gated_rises_in_pd++;
    always @(posedge clk)
        if (pd === 1'b1) clock_edges_in_pd++;

    // unknown outputs after reset
    bit watch_unknowns = 1'b0;
    int unknowns = 0;
    realtime first_unknown_at;
    logic [2:0] first_unknown;

    task automatic look_for_unknowns();
        if (watch_unknowns && ^{stup_rel, buf_en, ready} === 1'bx) begin
            if (unknowns == 0) begin
                first_unknown_at = $realtime;
                first_unknown = {stup_rel, buf_en, ready};
            end
            unknowns++;
        end
    endtask

    always @(stup_rel or buf_en or ready) look_for_unknowns();

    // checks
    string case_name = "reset";
    int checks = 0;
    int failures = 0;

    task automatic check(input bit passed, input string seen);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", case_name, seen);
        end
    endtask

    task automatic await_rise(input int line, input realtime limit);
        realtime stop;
        stop = $realtime + limit;
        while (rises[line] == base[line] && $realtime < stop) #1;
    endtask

    // stimulus placed relative to the next rising clock edge
    task automatic at_phase(input realtime offset);
        @(posedge clk);
        #(PERIOD + offset);
    endtask

    task automatic power_down();
        int toggles, clock_edges;
        at_phase(20.5);
        toggles = gated_rises_in_pd;
        clock_edges = clock_edges_in_pd;
        pd = 1'b1;
        #(5 * PERIOD);
        check(clock_edges_in_pd - clock_edges >= 4 && gated_rises_in_pd == toggles,
              $sformatf("gated clock rose %0d times in %0d clock cycles of power-down",
                        gated_rises_in_pd - toggles, clock_edges_in_pd - clock_edges));
    endtask

    task automatic wake_up();
        at_phase(40.5);
        en = 1'b1;
        pd = 1'b0;
    endtask

    // ref_ok rising and the release that follows it
    task automatic check_release(output bit released);
        released = 1'b0;
        await_rise(REF_OK, 20 * PERIOD);
        if (rises[REF_OK] == base[REF_OK]) begin
            check(1'b0, "ref_ok did not rise within 20 clock cycles");
            return;
        end
        check(rises[BUF_EN] == base[BUF_EN] && rises[STUP_REL] == base[STUP_REL],
              "released before ref_ok rose");

        await_rise(BUF_EN, (RELEASE_EDGES + 1) * PERIOD);
        if (rises[BUF_EN] == base[BUF_EN]) begin
            check(1'b0, $sformatf("buf_en did not rise within %0d clock cycles of ref_ok",
                                  RELEASE_EDGES + 1));
            return;
        end
        check(rise_edge[BUF_EN] - rise_edge[REF_OK] == RELEASE_EDGES && rise_at[BUF_EN] == edge_at,
              $sformatf("buf_en rose at %.3f ns on clock edge %0d after ref_ok rose at %.3f ns, expected edge %0d",
                        rise_at[BUF_EN], rise_edge[BUF_EN] - rise_edge[REF_OK], rise_at[REF_OK],
                        RELEASE_EDGES));
        check(rises[STUP_REL] > base[STUP_REL] && rise_at[STUP_REL] == rise_at[BUF_EN],
              $sformatf("stup_rel rose at %.3f ns, buf_en at %.3f ns", rise_at[STUP_REL], rise_at[BUF_EN]));
        check(falls[REF_OK] == 0 || fall_at[REF_OK] < rise_at[REF_OK],
              $sformatf("ref_ok fell at %.3f ns before the release", fall_at[REF_OK]));
        released = 1'b1;
    endtask

    // Counts below the RTL's floor act as the floor, and a count of 0 still takes one cycle.
    function automatic int cycles_for(input int value);
        int floor_count;
        floor_count = dut.sequencer.COUNT_FLOOR;
        if (value < floor_count) value = floor_count;
        return value < 1 ? 1 : value;
    endfunction

    task automatic check_ready(input int value);
        int cycles;
        cycles = cycles_for(value);
        await_rise(READY, (cycles + 2) * PERIOD);
        if (rises[READY] == base[READY]) begin
            check(1'b0, $sformatf("ready did not rise within %0d clock cycles of buf_en", cycles + 2));
            return;
        end
        check(rise_edge[READY] - rise_edge[BUF_EN] == cycles && rise_at[READY] == edge_at,
              $sformatf("ready rose at %.3f ns, %0d clock cycles after buf_en, expected %0d",
                        rise_at[READY], rise_edge[READY] - rise_edge[BUF_EN], cycles));
    endtask

    // one wake, from the moment the sequencer may start
    task automatic check_wake(input int value);
        bit released;
        mark();
        check_release(released);
        if (!released) return;
        check_ready(value);

        repeat (3) @(posedge clk);
        for (int line = STUP_REL; line <= READY; line++)
            check(rises[line] - base[line] == 1,
                  $sformatf("%s rose %0d times in one wake", line_name(line), rises[line] - base[line]));
        check({stup_rel, buf_en, ready} === 3'b111,
              $sformatf("stup_rel, buf_en and ready are %b three cycles after ready rose",
                        {stup_rel, buf_en, ready}));
    endtask

    // a fresh wake at the datasheet count, left at the given phase
    task automatic reach(input int phase);
        bit released;
        power_down();
        count = DATASHEET_COUNT;
        wake_up();
        if (phase == DETECTING) return;

        mark();
        check_release(released);
        if (phase == AWAKE && released) check_ready(DATASHEET_COUNT);
        repeat (2) @(posedge clk);
    endtask

    function automatic string phase_name(input int phase);
        case (phase)
            DETECTING: return "before ref_ok";
            COUNTING: return "while counting";
            default: return "after ready";
        endcase
    endfunction

    // the reset clears every output in the step where it begins
    task automatic check_cleared(input realtime start, input logic [3:0] was_high);
        check({stup_rel, buf_en, ready} === 3'b000,
              $sformatf("stup_rel, buf_en and ready are %b as the reset begins", {stup_rel, buf_en, ready}));
        for (int line = STUP_REL; line <= READY; line++)
            if (was_high[line])
                check(fall_at[line] == start,
                      $sformatf("%s fell at %.3f ns, the reset began at %.3f ns",
                                line_name(line), fall_at[line], start));
    endtask

    function automatic string pin_name(input bit by_pd);
        if (by_pd) return "pd high";
        return "en low";
    endfunction

    // en low or pd high for a while, then a full wake
    task automatic pulse_case(input bit by_pd, input int phase, input realtime offset, input realtime width);
        realtime start;
        logic [3:0] was_high;
        int toggles;

        case_name = $sformatf("%s pulse of %0.0f ns at %0.1f ns from a rising edge, %s",
                              pin_name(by_pd), width, offset, phase_name(phase));
        reach(phase);

        at_phase(offset);
        was_high = {ready, buf_en, stup_rel, ref_ok};
        mark();
        toggles = gated_rises_in_pd;
        start = $realtime;
        if (by_pd) pd = 1'b1;
        else en = 1'b0;

        #0.001;
        check_cleared(start, was_high);

        #(width - 0.001);
        check(rises[STUP_REL] == base[STUP_REL] && rises[BUF_EN] == base[BUF_EN] && rises[READY] == base[READY],
              "an output rose during the pulse");
        if (by_pd)
            check(gated_rises_in_pd == toggles,
                  $sformatf("gated clock rose %0d times while pd was high", gated_rises_in_pd - toggles));
        if (by_pd) pd = 1'b0;
        else en = 1'b1;

        check_wake(DATASHEET_COUNT);
    endtask

    // VDDA below the monitor's trip point for a while, then a full wake
    task automatic dip_case(input int phase, input realtime offset, input realtime width);
        realtime start;
        logic [3:0] was_high;

        case_name = $sformatf("VDDA dip of %0.0f ns at %0.1f ns from a rising edge, %s",
                              width, offset, phase_name(phase));
        reach(phase);

        at_phase(offset);
        was_high = {ready, buf_en, stup_rel, ref_ok};
        mark();
        start = $realtime;
        vdda = VDDA_DIP;

        // the monitor answers one comparator delay after VDDA crosses its trip
        #(dut.MONITOR_DELAY_NS + 0.001);
        check(ref_ok === 1'b0 && fall_at[REF_OK] == start + dut.MONITOR_DELAY_NS,
              "ref_ok did not fall one monitor delay after VDDA");
        check(ready === 1'b0, "ready stayed high after ref_ok fell");
        if (was_high[READY])
            check(fall_at[READY] == fall_at[REF_OK],
                  $sformatf("ready fell at %.3f ns, ref_ok at %.3f ns", fall_at[READY], fall_at[REF_OK]));

        #(width - dut.MONITOR_DELAY_NS - 0.001);
        vdda = VDDA_ON;
        check(rises[READY] == base[READY], "ready rose during the dip");

        check_wake(DATASHEET_COUNT);
    endtask

    // ref_ok low for a while, as a short trip of the detector
    // The model's detector state is forced low and then back to the high it had, so that ref_ok
    // falls and rises exactly at the bench's times.
    task automatic drop_case(input int phase, input realtime offset, input realtime width);
        realtime start;
        logic [3:0] was_high;
        int start_edge, crossed;
        int rises_before[4];
        int falls_before[4];
        bit across;

        // an edge between the start and the end of the pulse, counted from the edge of at_phase
        across = $floor((PERIOD + offset + width) / PERIOD) != $floor((PERIOD + offset) / PERIOD);
        case_name = $sformatf("ref_ok low for %0.0f ns at %0.1f ns from a rising edge, %s, %s",
                              width, offset, across ? "across an edge" : "between two edges",
                              phase_name(phase));
        reach(phase);

        at_phase(offset);
        was_high = {ready, buf_en, stup_rel, ref_ok};
        for (int line = 0; line < 4; line++) begin
            rises_before[line] = rises[line];
            falls_before[line] = falls[line];
        end
        start_edge = edges;
        start = $realtime;
        force dut.held = 1'b0;

        #0.001;
        check(ready === 1'b0, "ready stayed high after ref_ok fell");
        if (was_high[READY])
            check(fall_at[READY] == start,
                  $sformatf("ready fell at %.3f ns, ref_ok at %.3f ns", fall_at[READY], start));

        #(width - 0.001);
        crossed = edges - start_edge;
        check((crossed > 0) == across, $sformatf("the pulse crossed %0d clock edges", crossed));
        check(rises[STUP_REL] == rises_before[STUP_REL] && rises[BUF_EN] == rises_before[BUF_EN]
              && rises[READY] == rises_before[READY], "an output rose during the pulse");
        force dut.held = 1'b1;
        release dut.held;

        check_wake(DATASHEET_COUNT);

        // one fall of the release on the first edge after ref_ok fell, and ready only after the rerun
        for (int line = STUP_REL; line <= BUF_EN; line++)
            check(falls[line] - falls_before[line] == 1 && fall_edge[line] == start_edge + 1
                  && fall_at[line] > start,
                  $sformatf("%s fell %0d times, last at %.3f ns on clock edge %0d after ref_ok fell at %.3f ns, expected once on edge 1",
                            line_name(line), falls[line] - falls_before[line], fall_at[line],
                            fall_edge[line] - start_edge, start));
        check(rises[READY] - rises_before[READY] == 1 && rises[BUF_EN] - rises_before[BUF_EN] == 1
              && rise_at[READY] > rise_at[BUF_EN],
              $sformatf("ready rose %0d times and buf_en %0d times after ref_ok fell, ready last at %.3f ns, buf_en at %.3f ns",
                        rises[READY] - rises_before[READY], rises[BUF_EN] - rises_before[BUF_EN],
                        rise_at[READY], rise_at[BUF_EN]));
        check(falls[READY] - falls_before[READY] == int'(was_high[READY]),
              $sformatf("ready fell %0d times after ref_ok fell", falls[READY] - falls_before[READY]));
    endtask

    task automatic count_case(input int value, input bit by_en);
        case_name = $sformatf("count %0d, wake by %s", value, by_en ? "en" : "pd");
        power_down();
        count = value;
        if (by_en) begin
            en = 1'b0;
            pd = 1'b0;
            #(2 * PERIOD);
        end
        wake_up();
        check_wake(value);
    endtask

    task automatic reset_case(input bit by_en);
        realtime start;
        case_name = $sformatf("reset by %s from unknown pins", by_en ? "en" : "pd");

        // Assert the reset after time 0, from unknown en and pd. A reset that is already high
        // at time 0 gives no edge, and the flops would never see it.
        #3.75;
        start = $realtime;
        if (by_en) en = 1'b0;
        else pd = 1'b1;
        #0.001;
        watch_unknowns = 1'b1;
        look_for_unknowns();

        check(^dut.sequencer.run_sync !== 1'bx,
              $sformatf("run_sync is %b after the reset", dut.sequencer.run_sync));
        check(^dut.sequencer.ref_sync !== 1'bx,
              $sformatf("ref_sync is %b after the reset", dut.sequencer.ref_sync));
        check(^dut.sequencer.released !== 1'bx,
              $sformatf("released is %b after the reset", dut.sequencer.released));
        check(^dut.sequencer.ready_reg !== 1'bx,
              $sformatf("ready_reg is %b after the reset", dut.sequencer.ready_reg));
        check(^dut.sequencer.remaining !== 1'bx,
              $sformatf("remaining is %b after the reset", dut.sequencer.remaining));
        check({stup_rel, buf_en, ready} === 3'b000,
              $sformatf("stup_rel, buf_en and ready are %b after the reset", {stup_rel, buf_en, ready}));

        // the other pin leaves its unknown state while the reset holds
        #(2 * PERIOD);
        if (by_en) pd = 1'b0;
        else en = 1'b0;
        #(3 * PERIOD);

        case_name = "first wake after the reset";
        wake_up();
        check_wake(DATASHEET_COUNT);
    endtask

    // bench
    realtime widths[4] = '{20.0, 50.0, 90.0, 150.0};
    realtime offsets[4] = '{-10.5, 5.5, 40.5, 75.5};
    realtime drop_widths[4] = '{10.0, 30.0, 60.0, 90.0};
    realtime drop_offsets[3] = '{5.5, 40.5, -5.5};

    initial begin
        reset_case($test$plusargs("reset_by_en"));

        $display("count floor: %0d", dut.sequencer.COUNT_FLOOR);
        for (int value = 0; value <= 63; value++)
            count_case(value, 1'b0);
        count_case(DATASHEET_COUNT, 1'b1);

        for (int phase = COUNTING; phase <= AWAKE; phase++) begin
            dip_case(phase, 40.5, 20.0);
            dip_case(phase, -10.5, 1000.0);
        end

        for (int phase = COUNTING; phase <= AWAKE; phase++)
            foreach (drop_widths[width])
                foreach (drop_offsets[offset])
                    drop_case(phase, drop_offsets[offset], drop_widths[width]);

        for (int by_pd = 0; by_pd < 2; by_pd++)
            for (int phase = DETECTING; phase <= AWAKE; phase++)
                foreach (widths[width])
                    foreach (offsets[offset])
                        pulse_case(by_pd, phase, offsets[offset], widths[width]);

        case_name = "whole run";
        check(unknowns == 0,
              $sformatf("stup_rel, buf_en or ready unknown at %0d changes after the reset, first %b at %.3f ns",
                        unknowns, first_unknown, first_unknown_at));

        $display("summary: %0d checks, %0d failures, %.1f us simulated", checks, failures, $realtime / 1000.0);
        $finish;
    end

    // a hung wait ends the run without a summary
    initial begin
        #10ms;
        $display("bench did not finish within 10 ms of simulated time");
        $fatal(1);
    end

endmodule
