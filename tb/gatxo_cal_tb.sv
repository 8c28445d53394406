`timescale 1ns/1ps

module cal_harness #(
    parameter int  W = 16,
    parameter int  MIN_CODE = 16,
    parameter int  TRIP_TIMEOUT = 2048,
    parameter int  CONFIRM = 256,
    parameter real TAU = W / 3.0,
    parameter real TRIP_MV = 315.0
) (
    output logic       clk,
    output logic       rst_n,
    output logic       det,
    input  logic [4:0] code,
    input  logic       det_en,
    input  logic       valid,
    input  logic       done
);

    localparam realtime HALF_PERIOD = 15258.789;
    localparam int MAX_STEPS = 40;
    localparam real STEP_MV = 16.0;

    logic    base_clk = 1'b0;
    logic    runt = 1'b0;
    bit      running = 1'b0;
    int      cycle = 0;

    // oscillator model
    real     amplitude_mv = 0.0;
    int      model_cycle = 0;
    int      startup_cycles = 0;
    bit      det_override = 1'b1;
    logic    det_value = 1'bx;
    int      det_rise_cycle = -1;
    int      release_cycle = -1;

    // search record
    int      valid_cycle;
    int      done_cycle;
    int      det_en_cycle;
    bit      valid_fell;
    int      step_total;
    int      step_cycle [MAX_STEPS];
    int      step_code [MAX_STEPS];
    int      case_errors;

    initial rst_n = 1'bx;
    initial det = 1'bx;

    assign clk = base_clk | runt;

    initial forever begin
        wait (running);
        #(HALF_PERIOD) base_clk = ~base_clk;
    end

    always @(posedge base_clk)
        cycle++;

    always @(negedge clk) begin
        real equilibrium_mv;
        logic next_det;

        model_cycle++;
        equilibrium_mv = (model_cycle > startup_cycles) ? STEP_MV * code : 0.0;
        amplitude_mv = amplitude_mv + (equilibrium_mv - amplitude_mv) * (1.0 - $exp(-1.0 / TAU));

        next_det = det_override ? det_value : (amplitude_mv > TRIP_MV);
        if (next_det === 1'b1 && det !== 1'b1 && det_rise_cycle < 0)
            det_rise_cycle = cycle;
        det = next_det;
    end

    // the amplitude sampled W cycles after a step still carries part of every earlier step
    function automatic int expected_code();
        real residue;
        real lag_mv;

        residue = $exp(-1.0 * W / TAU);
        lag_mv = STEP_MV * residue / (1.0 - residue);
        for (int c = 31; c >= MIN_CODE; c--)
            if (STEP_MV * c + lag_mv < TRIP_MV)
                return c;
        return MIN_CODE;
    endfunction

    function automatic int unknown_bits();
        int total = 0;
        for (int i = 0; i < 5; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1)
                total++;
        if (det_en !== 1'b0 && det_en !== 1'b1)
            total++;
        if (valid !== 1'b0 && valid !== 1'b1)
            total++;
        if (done !== 1'b0 && done !== 1'b1)
            total++;
        return total;
    endfunction

    // bench actions run 1 ns after a rising edge
    task automatic tick();
        @(posedge base_clk);
        #1;
    endtask

    task automatic expect_that(input bit condition, input string message);
        if (!condition) begin
            case_errors++;
            $display("    %s", message);
        end
    endtask

    task automatic begin_case();
        running = 1'b1;
        case_errors = 0;
    endtask

    task automatic end_case(input string name);
        gatxo_cal_tb.report(name, case_errors == 0);
    endtask

    task automatic model_restart(input int startup, input real start_mv);
        amplitude_mv = start_mv;
        model_cycle = 0;
        startup_cycles = startup;
        det_override = 1'b0;
    endtask

    task automatic drive_det(input logic value);
        det_override = 1'b1;
        det_value = value;
    endtask

    // reset pulse, counting unknown outputs under reset and after release
    task automatic apply_reset(input int low_cycles);
        int unknown;

        tick();
        rst_n = 1'b0;
        det_rise_cycle = -1;
        #1;
        gatxo_cal_tb.reset_unknowns += unknown_bits();
        expect_that(code === 5'd31 && det_en === 1'b1 && valid === 1'b0 && done === 1'b0,
                    $sformatf("outputs not reset while rst_n low (code %b det_en %b valid %b done %b)",
                              code, det_en, valid, done));
        repeat (low_cycles) tick();
        rst_n = 1'b1;
        release_cycle = cycle;
        repeat (3) tick();

        unknown = unknown_bits();
        gatxo_cal_tb.reset_unknowns += unknown;
        expect_that(unknown == 0, $sformatf("%0d unknown output bits after reset release", unknown));
    endtask

    task automatic watch_search(input int max_cycles);
        logic [4:0] last_code;
        logic       last_valid;
        logic       last_det_en;

        valid_cycle = -1;
        done_cycle = -1;
        det_en_cycle = -1;
        valid_fell = 1'b0;
        step_total = 0;
        last_code = code;
        last_valid = valid;
        last_det_en = det_en;

        for (int i = 0; i < max_cycles && done_cycle < 0; i++) begin
            tick();
            if (code !== last_code && step_total < MAX_STEPS) begin
                step_cycle[step_total] = cycle;
                step_code[step_total] = code;
                step_total++;
            end
            if (valid === 1'b1 && last_valid !== 1'b1 && valid_cycle < 0)
                valid_cycle = cycle;
            if (valid !== 1'b1 && last_valid === 1'b1)
                valid_fell = 1'b1;
            if (det_en === 1'b0 && last_det_en !== 1'b0)
                det_en_cycle = cycle;
            if (done === 1'b1)
                done_cycle = cycle;
            last_code = code;
            last_valid = valid;
            last_det_en = det_en;
        end
    endtask

    task automatic check_hold(input int hold_cycles);
        logic [4:0] held_code;
        logic       held_det_en;
        logic       held_valid;
        logic       held_done;
        bit         moved = 1'b0;

        held_code = code;
        held_det_en = det_en;
        held_valid = valid;
        held_done = done;
        repeat (hold_cycles) begin
            tick();
            if (code !== held_code || det_en !== held_det_en || valid !== held_valid
                    || done !== held_done)
                moved = 1'b1;
        end
        expect_that(!moved, $sformatf("outputs moved within %0d cycles after done", hold_cycles));
    endtask

    // checks shared by every search that starts from the first trip
    task automatic check_search(input int final_code);
        int trip_cycle;
        int delay;

        expect_that(done_cycle >= 0, "done never rose");
        expect_that(det_rise_cycle >= 0, "model det never rose");
        expect_that(valid_cycle >= 0, "valid never rose");
        if (done_cycle < 0 || det_rise_cycle < 0 || valid_cycle < 0)
            return;

        // det already high at release counts from the synchroniser's release edge
        trip_cycle = (det_rise_cycle > release_cycle + 2) ? det_rise_cycle : release_cycle + 2;
        delay = valid_cycle - trip_cycle;
        expect_that(delay >= CONFIRM + 1 && delay <= CONFIRM + 4,
                    $sformatf("valid %0d cycles after det rose, expected %0d to %0d",
                              delay, CONFIRM + 1, CONFIRM + 4));
        expect_that(step_total >= 1 && step_cycle[0] == valid_cycle && step_code[0] == 30,
                    "first step not at the valid edge or not to code 30");
        for (int k = 1; k < step_total; k++) begin
            expect_that(step_cycle[k] - step_cycle[k - 1] == W,
                        $sformatf("step to code %0d came %0d cycles after the previous one, expected %0d",
                                  step_code[k], step_cycle[k] - step_cycle[k - 1], W));
            expect_that(step_code[k] == step_code[k - 1] - 1,
                        $sformatf("code went from %0d to %0d", step_code[k - 1], step_code[k]));
        end
        if (step_total >= 1)
            expect_that(done_cycle - step_cycle[step_total - 1] == W,
                        $sformatf("done %0d cycles after the last step, expected %0d",
                                  done_cycle - step_cycle[step_total - 1], W));
        expect_that(code == final_code,
                    $sformatf("search ended at code %0d, expected %0d", code, final_code));
        expect_that(det_en_cycle == done_cycle, "det_en did not fall with done");
        expect_that(valid === 1'b1 && !valid_fell, "valid not held high");
    endtask

    // cases

    task automatic case_normal(input string name, input int startup);
        begin_case();
        model_restart(startup, 0.0);
        apply_reset(4);
        watch_search(startup + 4 * CONFIRM + 40 * W + 2000);
        check_search(expected_code());
        check_hold(1000);
        end_case(name);
    endtask

    // trip later than a short valid timeout would allow, as in a normal start-up
    task automatic case_late_trip(input string name, input int startup, input int earliest_trip);
        begin_case();
        model_restart(startup, 0.0);
        apply_reset(4);
        watch_search(startup + 4 * CONFIRM + 40 * W + 2000);
        expect_that(det_rise_cycle - release_cycle > earliest_trip,
                    $sformatf("det rose %0d cycles after release, expected over %0d",
                              det_rise_cycle - release_cycle, earliest_trip));
        check_search(expected_code());
        end_case(name);
    endtask

    task automatic case_reset_after_done(input string name);
        begin_case();
        expect_that(done === 1'b1, "search not finished before the por_n pulse");
        apply_reset(3);
        expect_that(code === 5'd31 && valid === 1'b0 && done === 1'b0 && det_en === 1'b1,
                    "search did not restart from code 31");
        watch_search(4 * CONFIRM + 40 * W + 2000);
        check_search(expected_code());
        end_case(name);
    endtask

    task automatic case_startup_glitch(input string name);
        bit raised = 1'b0;

        begin_case();
        drive_det(1'b0);
        apply_reset(4);
        repeat (10) tick();
        drive_det(1'b1);
        repeat (CONFIRM - 1) tick();
        drive_det(1'b0);
        repeat (TRIP_TIMEOUT - CONFIRM - 100) begin
            tick();
            if (valid !== 1'b0 || done !== 1'b0 || code !== 5'd31)
                raised = 1'b1;
        end
        expect_that(!raised, $sformatf("a det pulse of %0d cycles moved the outputs", CONFIRM - 1));
        end_case(name);
    endtask

    task automatic case_stuck_high(input string name);
        begin_case();
        drive_det(1'b0);
        apply_reset(4);
        drive_det(1'b1);
        watch_search(4 * CONFIRM + 40 * W + 2000);
        expect_that(done_cycle >= 0, "done never rose");
        expect_that(code == MIN_CODE, $sformatf("ended at code %0d, expected %0d", code, MIN_CODE));
        expect_that(valid === 1'b1 && det_en === 1'b0, "valid low or det_en high at the end");
        check_hold(100);
        end_case(name);
    endtask

    task automatic case_never_trips(input string name);
        begin_case();
        drive_det(1'b0);
        apply_reset(4);
        watch_search(TRIP_TIMEOUT + 100);
        expect_that(done_cycle - release_cycle >= TRIP_TIMEOUT - 4
                        && done_cycle - release_cycle <= TRIP_TIMEOUT + 4,
                    $sformatf("done %0d cycles after release, expected %0d",
                              done_cycle - release_cycle, TRIP_TIMEOUT));
        expect_that(valid_cycle == done_cycle, "valid did not rise with done");
        expect_that(code === 5'(MIN_CODE) && det_en === 1'b0,
                    $sformatf("ended at code %0d with det_en %b, expected %0d with det_en low",
                              code, det_en, MIN_CODE));
        expect_that(step_total == 1, $sformatf("code moved %0d times, expected once", step_total));
        end_case(name);
    endtask

    task automatic case_reset_unknowns(input string name);
        int unknown = 0;

        begin_case();
        drive_det(1'bx);
        repeat (5) tick();
        apply_reset(3);
        repeat (20) begin
            tick();
            unknown += unknown_bits();
        end
        gatxo_cal_tb.reset_unknowns += unknown;
        expect_that(unknown == 0, "outputs went unknown with det unknown");
        drive_det(1'b0);
        end_case(name);
    endtask

    task automatic case_runt_pulses(input string name, input int startup);
        bit moved = 1'b0;

        begin_case();
        drive_det(1'b0);
        apply_reset(4);
        repeat (50) tick();
        repeat (16) begin
            #20000 runt = 1'b1;
            #20 runt = 1'b0;
            #5000 runt = 1'b1;
            #20 runt = 1'b0;
            tick();
            if (code !== 5'd31 || valid !== 1'b0 || done !== 1'b0 || det_en !== 1'b1)
                moved = 1'b1;
        end
        expect_that(!moved, "runt pulses moved the outputs while waiting");
        model_restart(startup, 0.0);
        det_rise_cycle = -1;
        watch_search(startup + 4 * CONFIRM + 40 * W + 2000);
        check_search(expected_code());
        end_case(name);
    endtask

    task automatic case_endgame(input string name, input int start_code);
        begin_case();
        model_restart(0, TRIP_MV + 5.0);
        apply_reset(4);
        tick();
        expect_that(code === start_code[4:0] && valid === 1'b1 && done === 1'b0 && det_en === 1'b1,
                    $sformatf("not preloaded (code %0d valid %b)", code, valid));
        watch_search(4 * W * (start_code - MIN_CODE + 2));
        expect_that(done_cycle >= 0, "done never rose");
        expect_that(code == expected_code(),
                    $sformatf("ended at code %0d, expected %0d", code, expected_code()));
        expect_that(valid === 1'b1 && !valid_fell && det_en === 1'b0, "valid low or det_en high at the end");
        expect_that(step_total >= 1 && step_cycle[0] > cycle - done_cycle, "no step before done");
        end_case(name);
    endtask

endmodule


module gatxo_cal_tb;

    int failures = 0;
    int reset_unknowns = 0;

    task automatic report(input string name, input bit passed);
        if (!passed)
            failures++;
        $display("%s %s", passed ? "PASS" : "FAIL", name);
    endtask

    localparam real TRIP_MV = 315.0;

    // short search
    logic       short_clk, short_rst_n, short_det;
    logic [4:0] short_code;
    logic       short_det_en, short_valid, short_done;

    cal_harness #(.W(16), .CONFIRM(256), .TRIP_TIMEOUT(2048), .TRIP_MV(TRIP_MV))
        short_bench (short_clk, short_rst_n, short_det, short_code, short_det_en, short_valid, short_done);

    gatxo_cal #(.W(16), .CONFIRM(256), .TRIP_TIMEOUT(2048))
        short_dut (short_clk, short_rst_n, short_det, short_code, short_det_en, short_valid, short_done);

    // product wait
    logic       long_clk, long_rst_n, long_det;
    logic [4:0] long_code;
    logic       long_det_en, long_valid, long_done;

    cal_harness #(.W(8192), .CONFIRM(256), .TRIP_TIMEOUT(2**15), .TRIP_MV(TRIP_MV))
        long_bench (long_clk, long_rst_n, long_det, long_code, long_det_en, long_valid, long_done);

    gatxo_cal long_dut (long_clk, long_rst_n, long_det, long_code, long_det_en, long_valid, long_done);

    // end-game wrapper
    localparam int END_START = 20;

    logic       end_clk, end_rst_n, end_det;
    logic [4:0] end_code;
    logic       end_det_en, end_valid, end_done;

    cal_harness #(.W(16), .TRIP_MV(TRIP_MV))
        end_bench (end_clk, end_rst_n, end_det, end_code, end_det_en, end_valid, end_done);

    gatxo_cal_endgame #(.START_CODE(END_START), .W(16))
        end_dut (end_clk, end_rst_n, end_det, end_code, end_det_en, end_valid, end_done);

    // clock gate, edges that reach the registers after done
    int gated_edges = 0;

    always @(posedge short_dut.gated_clk)
        if (short_done === 1'b1)
            gated_edges++;

    task automatic check_clock_gate(input string name);
        int edges_at_done;

        edges_at_done = gated_edges;
        repeat (200) @(posedge short_clk);
        if (gated_edges != edges_at_done)
            $display("    %0d register clock edges in 200 cycles after done", gated_edges - edges_at_done);
        report(name, short_done === 1'b1 && gated_edges == edges_at_done);
    endtask

    // runt clock pulse at the carry into the count's top bit, with a detector that never trips
    // With a partial load only the top bit takes the runt edge, so the count jumps to its
    // terminal value. The runt is a short high pulse in a low phase of the clock.
    task automatic case_runt_at_carry(input string name, input bit long_wait, input bit partial_load);
        int timeout;
        int latest;
        int waited;

        timeout = long_wait ? 2**15 : 2048;
        latest = partial_load ? timeout + timeout / 2 : timeout;
        if (long_wait) begin
            long_bench.begin_case();
            long_bench.drive_det(1'b0);
            long_bench.apply_reset(4);
            wait (long_dut.count == timeout / 2 - 1);
            @(negedge long_clk);
            #5000 long_bench.runt = 1'b1;
            #20 long_bench.runt = 1'b0;
            if (partial_load) begin
                force long_dut.count = 2**15 - 1;
                #1 release long_dut.count;
            end
            long_bench.watch_search(2 * timeout);
            waited = long_bench.done_cycle - long_bench.release_cycle;
        end else begin
            short_bench.begin_case();
            short_bench.drive_det(1'b0);
            short_bench.apply_reset(4);
            wait (short_dut.count == timeout / 2 - 1);
            @(negedge short_clk);
            #5000 short_bench.runt = 1'b1;
            #20 short_bench.runt = 1'b0;
            if (partial_load) begin
                force short_dut.count = 2047;
                #1 release short_dut.count;
            end
            short_bench.watch_search(2 * timeout);
            waited = short_bench.done_cycle - short_bench.release_cycle;
        end

        if (long_wait) begin
            long_bench.expect_that(long_bench.done_cycle >= 0, "done never rose");
            long_bench.expect_that(waited >= timeout - 4 && waited <= latest + 4,
                                   $sformatf("done %0d cycles after release, expected %0d to %0d",
                                             waited, timeout - 4, latest + 4));
            long_bench.expect_that(long_bench.valid_cycle == long_bench.done_cycle,
                                   "valid did not rise with done");
            long_bench.expect_that(long_code === 5'(long_dut.MIN_CODE) && long_det_en === 1'b0,
                                   $sformatf("ended at code %0d, expected %0d", long_code, long_dut.MIN_CODE));
        end else begin
            short_bench.expect_that(short_bench.done_cycle >= 0, "done never rose");
            short_bench.expect_that(waited >= timeout - 4 && waited <= latest + 4,
                                    $sformatf("done %0d cycles after release, expected %0d to %0d",
                                              waited, timeout - 4, latest + 4));
            short_bench.expect_that(short_bench.valid_cycle == short_bench.done_cycle,
                                    "valid did not rise with done");
            short_bench.expect_that(short_code === 5'(short_dut.MIN_CODE) && short_det_en === 1'b0,
                                    $sformatf("ended at code %0d, expected %0d", short_code,
                                              short_dut.MIN_CODE));
        end
        $display("    done %0d cycles after release", waited);
        if (long_wait)
            long_bench.end_case(name);
        else
            short_bench.end_case(name);
    endtask

    initial begin
        short_bench.case_reset_unknowns("reset_with_unknowns");
        short_bench.case_normal("normal_search", 300);
        check_clock_gate("clock_gated_after_done");
        short_bench.case_reset_after_done("por_after_done");
        short_bench.case_startup_glitch("startup_glitch");
        short_bench.case_stuck_high("stuck_high_detector");
        short_bench.case_never_trips("detector_never_trips");
        short_bench.case_runt_pulses("runt_pulses_while_waiting", 300);
        case_runt_at_carry("runt_at_carry", 1'b0, 1'b0);
        case_runt_at_carry("runt_at_carry_partial_load", 1'b0, 1'b1);
        short_bench.running = 1'b0;

        long_bench.case_normal("normal_search_w8192", 300);
        long_bench.case_late_trip("normal_startup_late_trip", 11000, 2**13);
        long_bench.case_never_trips("detector_never_trips_2e15");
        case_runt_at_carry("runt_at_carry_2e14", 1'b1, 1'b1);
        long_bench.running = 1'b0;

        end_bench.case_endgame("endgame_wrapper", END_START);
        end_bench.running = 1'b0;

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
