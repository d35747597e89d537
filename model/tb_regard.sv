//------------------------------------------------------------------------------
// tb_regard.sv   Self-checking testbench of the REGARD model
//------------------------------------------------------------------------------
// Plusargs: regard_params=FILE code=N temp=C
//
// vdd_lv first with vdd at 0 V, a power-up with the timer idle, vdd_lv lost
// for 1 us while released, a shallow dip that must not trip, a deep dip that
// must, a recovery, a brown-out pulse, a collapse of vdd to 0 V, a
// power-down, a power-up with vdd first and vdd_lv after it, and a fast
// rise, each judged against the model's own levels at the code and
// temperature given:
//   - por_n is never unknown;
//   - por_n_lv and por_lv, sampled every 20 ns: unknown while vdd_lv is below
//     V_LV_VALID, never unknown above it; there, reset (0 and 1) while vdd
//     is below ls_vdd, and once por_n has held a level for the longest of
//     the shifter's delays, that level (por_lv its complement), unless vdd
//     was below ls_vdd since por_n's rise;
//   - each output switches the shifter's delay (at 0 or more) after por_n
//     on the power-ups, the deep dip and the power-down;
//   - the outputs show no release from the collapse to 0 V until por_n's
//     release after it;
//   - a release comes no lower than V_REL and no later than the front end's lag
//     and the slowest charge of the filter allow;
//   - an assertion comes no higher than V_AST and no later than the lag and
//     the slowest discharge allow;
//   - after a fast rise, the release waits at least the fastest charge,
//     less the rise;
//   - the timer is idle on the first power-up, which releases exactly once,
//     and the timer is armed by that release;
//   - a short dip to 1.0 V that trips, after a release, holds reset for the
//     timer's whole run-down from V_RST to V_LET after vdd's return, then
//     releases within the run-down, the sentinel's recovery and the slowest
//     charge; a collapse to 0 V held 5 us likewise;
//   - a second such dip halfway through that reset restarts the count;
//   - a 30 ns dip to 0 V, which the detector does not see, trips by the
//     collapse and gives a whole reset, and restarts the count when it comes
//     inside one; a 1 ns dip 0.3 V above the collapse's knee (where the
//     return's kick reaches kick_knee) leaves por_n high.
// Ends with "tb_regard: PASS" or $fatal with the count of failed checks.
`timescale 1ns/1fs

module tb_regard;
    real vdd = 0.0, vdd_lv = 0.0, temperature = 27.0;
    logic [3:0] trim = 4'b0000;
    wire por_n, por_n_lv, por_lv;

    regard_model dut (.vdd(vdd), .vdd_lv(vdd_lv), .trim(trim), .temperature(temperature),
                      .por_n(por_n), .por_n_lv(por_n_lv), .por_lv(por_lv));

    localparam real VTOP  = 3.3;     // V
    localparam real RAMP  = 100e-6;  // s, power-up and power-down
    localparam real DIP   = 10e-6;   // s, each edge of a dip
    localparam real FAST  = 10e-9;   // s, the fast rise
    localparam int  STEPS = 2000;    // points a ramp
    localparam real VLV   = 1.2;     // V, the core supply
    localparam real LV_RAMP = 10e-6; // s, its rise with vdd at 0 V
    localparam real LV_EDGE = 100e-9; // s, each edge of its loss
    localparam real SAMPLE  = 20e-9;  // s, between checks of the core outputs

    int code, checks = 0, failures = 0, rises = 0;
    real v_now = 0.0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("tb_regard: FAIL at %0.3f us: %s", $realtime * 1e-3, what);
        end
    endtask

    // never unknown, once the model has its parameters
    always @(por_n) check(!$isunknown(por_n), "por_n is unknown");

    //--------------------------------------------------------------------------
    // core outputs
    //--------------------------------------------------------------------------
    real t_vdd = 0.0, t_lv = 0.0, t_low = 0.0;   // s, last change; vdd last below ls_vdd
    real t_por_rise = -1.0, t_por_fall = -1.0, t_por = -1.0;
    real t_n_rise = -1.0, t_n_fall = -1.0, t_p_rise = -1.0, t_p_fall = -1.0;
    bit  no_release = 0;   // outputs must show reset
    string no_release_what;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    function automatic real ls_vdd();
        return dut.at(dut.LS_VDD, temperature);
    endfunction

    // the shifter's delay as the model must take it
    function automatic real shift(input int k);
        real d;
        d = dut.at(k, temperature);
        return d > 0.0 ? d : 0.0;
    endfunction

    function automatic real settle();
        real longest;
        longest = shift(dut.LS_REL_N);
        if (shift(dut.LS_REL_P) > longest) longest = shift(dut.LS_REL_P);
        if (shift(dut.LS_AST_N) > longest) longest = shift(dut.LS_AST_N);
        if (shift(dut.LS_AST_P) > longest) longest = shift(dut.LS_AST_P);
        return longest + 1e-12;
    endfunction

    always @(vdd) begin
        t_vdd = now_s();
        if (dut.loaded && vdd < ls_vdd()) t_low = now_s();
    end
    always @(vdd_lv) t_lv = now_s();
    always @(por_n) begin
        t_por = now_s();
        if (por_n === 1'b1) no_release = 0;
        if (por_n === 1'b1) t_por_rise = t_por;
        if (por_n === 1'b1) rises++;
        if (por_n === 1'b0) t_por_fall = t_por;
    end
    always @(por_n_lv) begin
        if (por_n_lv === 1'b1) t_n_rise = now_s();
        if (por_n_lv === 1'b0) t_n_fall = now_s();
    end
    always @(por_lv) begin
        if (por_lv === 1'b1) t_p_rise = now_s();
        if (por_lv === 1'b0) t_p_fall = now_s();
    end
    always @(por_n_lv or por_lv)
        if (no_release && (por_n_lv === 1'b1 || por_lv === 1'b0))
            check(0, {no_release_what, ": core outputs released"});

    // the rules, away from the instants that vdd or vdd_lv change
    initial begin
        real t;
        wait (dut.loaded);
        forever begin
            #(SAMPLE * 1e9);
            t = now_s();
            if (t == t_vdd || t == t_lv) continue;
            if (vdd_lv < dut.V_LV_VALID) begin
                check(por_n_lv === 1'bx && por_lv === 1'bx,
                      $sformatf("vdd_lv at %.3f V: core outputs %b %b, not x", vdd_lv,
                                por_n_lv, por_lv));
            end else if ($isunknown(por_n_lv) || $isunknown(por_lv)) begin
                check(0, $sformatf("core outputs %b %b with vdd_lv at %.3f V",
                                   por_n_lv, por_lv, vdd_lv));
            end else if (vdd < ls_vdd()) begin
                check(por_n_lv === 1'b0 && por_lv === 1'b1,
                      $sformatf("vdd at %.3f V: core outputs not in reset", vdd));
            end else if (t - t_por > settle() && t != t_por) begin
                if (por_n === 1'b0)
                    check(por_n_lv === 1'b0 && por_lv === 1'b1,
                          "core outputs not in reset with por_n low");
                else if (t_low < t_por_rise)
                    check(por_n_lv === 1'b1 && por_lv === 1'b0,
                          "core outputs not released with por_n high");
            end
        end
    end

    // each output's last edge the shifter's delay after por_n's last edge
    task automatic judge_shift(input string what, input bit rising);
        real t0, n, p, want_n, want_p;
        t0 = rising ? t_por_rise : t_por_fall;
        n  = (rising ? t_n_rise : t_n_fall) - t0;
        p  = (rising ? t_p_fall : t_p_rise) - t0;
        want_n = shift(rising ? dut.LS_REL_N : dut.LS_AST_N);
        want_p = shift(rising ? dut.LS_REL_P : dut.LS_AST_P);
        if ($test$plusargs("verbose"))
            $display("tb_regard: %s: por_n_lv %.3f ns, por_lv %.3f ns after por_n",
                     what, n * 1e9, p * 1e9);
        check(t0 >= 0.0 && n > -1e-15 && n - want_n < 1e-12 && want_n - n < 1e-12,
              $sformatf("%s: por_n_lv %.3f ns after por_n, not %.3f ns", what,
                        n * 1e9, want_n * 1e9));
        check(t0 >= 0.0 && p > -1e-15 && p - want_p < 1e-12 && want_p - p < 1e-12,
              $sformatf("%s: por_lv %.3f ns after por_n, not %.3f ns", what,
                        p * 1e9, want_p * 1e9));
    endtask

    // vdd_lv from its present value to target in duration, STEPS points
    task automatic ramp_lv(input real target, input real duration);
        ramp_supply(1, target, duration);
    endtask

    task automatic expect_core(input logic n, input logic p, input string what);
        check(por_n_lv === n && por_lv === p,
              $sformatf("%s: core outputs %b %b, not %b %b", what, por_n_lv, por_lv, n, p));
    endtask

    // linear ramp of vdd (or of vdd_lv, core) from its present value, in
    // STEPS points
    task automatic ramp_supply(input bit core, input real target, input real duration);
        real start;
        start = core ? vdd_lv : vdd;
        for (int i = 1; i <= STEPS; i++) begin
            #((duration / STEPS) * 1e9);
            if (core) vdd_lv = start + (target - start) * i / STEPS;
            else vdd = start + (target - start) * i / STEPS;
        end
    endtask

    task automatic ramp(input real target, input real duration);
        ramp_supply(0, target, duration);
    endtask

    task automatic hold(input real duration);
        #(duration * 1e9);
    endtask

    // ramp while watching for por_n to reach level; then wait up to `extra`
    // at the ramp's end. VDD and time of the edge, if any.
    real edge_vdd, edge_time;
    bit  edge_seen;
    task automatic watch(input real target, input real duration, input logic level,
                         input real extra);
        edge_seen = 0;
        fork
            begin
                ramp(target, duration);
                hold(extra);
            end
            begin
                wait (por_n === level);
                edge_seen = 1;
                edge_vdd = vdd;
                edge_time = $realtime * 1e-9;
            end
        join_any
        disable fork;
    endtask

    // the model's own levels
    function automatic real slope(input real dv, input real duration);
        return dv / duration;
    endfunction

    function automatic real slowest_charge();
        // from 0 to the Schmitt level at the top, at the release trip's current
        return dut.at(dut.C_FILT, temperature) * dut.v_sh(VTOP, temperature)
               / dut.i_up(dut.v_rel(code, temperature), temperature);
    endfunction

    function automatic real fastest_charge();
        return dut.at(dut.C_FILT, temperature) * dut.v_sh(VTOP, temperature)
               / dut.i_up(VTOP, temperature);
    endfunction

    function automatic real slowest_discharge(input real v);
        return dut.at(dut.C_FILT, temperature) * v / dut.i_dn(v, temperature);
    endfunction

    // release on a rise from 0 V to VTOP in duration
    task automatic judge_release(input string what, input real duration, input real from);
        real v_rel, late;
        v_rel = dut.v_rel(code, temperature);
        late  = v_rel + slope(VTOP - from, duration)
                * (5.0 * dut.tau(0, temperature) + slowest_charge()) + 0.002;
        check(edge_seen || v_rel >= VTOP, {what, ": no release"});
        if (edge_seen) begin
            check(edge_vdd >= v_rel - 0.002,
                  $sformatf("%s: release at %.4f V, below V_REL %.4f V", what, edge_vdd, v_rel));
            check(edge_vdd <= late,
                  $sformatf("%s: release at %.4f V, later than %.4f V", what, edge_vdd, late));
        end
    endtask

    // the longest dip below V_AST, down to v_bottom, that the front end ignores
    function automatic real longest_dip(input real v_bottom);
        real v_ast, w, longest;
        v_ast = dut.v_ast(code, temperature);
        longest = 0.0;
        for (int i = 0; i <= 20; i++) begin
            w = dut.w_dip(v_ast - (v_ast - v_bottom) * i / 20.0, code, temperature);
            if (w > longest) longest = w;
        end
        return longest;
    endfunction

    // the timer's run-down from the restart follower's level at VTOP to
    // V_LET, at the run-down current of VTOP
    function automatic real timer_length();
        return (dut.v_rst(VTOP, temperature) - dut.v_let(VTOP, temperature))
               * dut.at(dut.C_BO, temperature) / dut.i_bo(VTOP, temperature);
    endfunction

    // the sentinel's recovery at VTOP
    function automatic real sentinel();
        return dut.at(dut.C_SEN, temperature) * VTOP / dut.i_up(VTOP, temperature);
    endfunction

    // a dip with EDGE_BO edges to v_bottom, held `width`, from VTOP; where
    // it trips, the core outputs must show reset until the next release
    localparam real EDGE_BO = 5e-9;   // s
    real t_back;

    // the depth whose return in EDGE_BO gives the kick of the collapse's knee
    function automatic real knee_depth();
        real tau;
        tau = dut.at(dut.TAU_KICK, temperature);
        return VTOP * (1.0 - dut.at(dut.KICK_KNEE, temperature)
                             / (tau / EDGE_BO * (1.0 - $exp(-EDGE_BO / tau))));
    endfunction
    task automatic dip(input string what, input real v_bottom, input real width,
                       input bit trips = 1);
        if (trips && v_bottom < ls_vdd()) begin
            no_release_what = what;
            fork
                begin
                    wait (vdd < ls_vdd());
                    no_release = 1;
                end
            join_none
        end
        ramp(v_bottom, EDGE_BO);
        hold(width);
        ramp(VTOP, EDGE_BO);
        t_back = $realtime * 1e-9;
    endtask

    // reset, with the count restarted on vdd's return at t_back: the whole
    // run-down, then a release within the sentinel, the front end's lag and
    // the slowest charge
    task automatic judge_pulse(input string what);
        real shortest, longest, least;
        #1;         // past vdd's last step, which the model takes in this time step
        least = dut.v_rst(VTOP, temperature) - dut.i_bo(VTOP, temperature)
                * ($realtime * 1e-9 - t_back) / dut.at(dut.C_BO, temperature) - 1e-6;
        check(dut.tmr >= least,
              $sformatf("%s: count not restarted, tmr %.6f V, least %.6f V, restart %b, por_n %b, at %.3f us from the return", what, dut.tmr, least, dut.restart, por_n, ($realtime * 1e-9 - t_back) * 1e6));
        shortest = timer_length();
        longest = shortest * dut.i_bo(VTOP, temperature) / dut.i_bo(VTOP - 1e-3, temperature)
                  + sentinel() + 5.0 * dut.tau(0, temperature) + slowest_charge() + 1e-7;
        watch(VTOP, 0.0, 1'b1, longest + 1e-6);
        check(edge_seen, {what, ": no release after the dip"});
        if ($test$plusargs("verbose"))
            $display("tb_regard: %s: released %.3f us after the dip", what, (edge_time - t_back) * 1e6);
        if (edge_seen) begin
            check(edge_time - t_back >= shortest,
                  $sformatf("%s: released %.3f us after the dip, before the timer's %.3f us",
                            what, (edge_time - t_back) * 1e6, shortest * 1e6));
            check(edge_time - t_back <= longest,
                  $sformatf("%s: released %.3f us after the dip, later than %.3f us",
                            what, (edge_time - t_back) * 1e6, longest * 1e6));
        end
    endtask

    // a dip after a release: a trip, then a whole reset from vdd's return
    task automatic judge_brown_out(input string what, input real v_bottom, input real width);
        check(por_n === 1'b1, {what, ": not released before the dip"});
        check(dut.tmr >= dut.v_arm(VTOP, temperature) - 1e-9,
              $sformatf("%s: timer not armed, tmr %.3f V", what, dut.tmr));
        dip(what, v_bottom, width);
        // the trip may land on vdd's return, as the filter empties
        watch(VTOP, 0.0, 1'b0, 1e-6);
        check(edge_seen, {what, ": no trip"});
        judge_pulse(what);
        hold(20e-6);
    endtask

    // a first dip trips; a second one halfway through its reset restarts
    // the count
    task automatic judge_retrip(input string what, input real v_bottom, input real width,
                                input real again_bottom, input real again_width);
        check(por_n === 1'b1, {what, ": not released before the first dip"});
        dip(what, v_bottom, width);
        watch(VTOP, 0.0, 1'b0, 1e-6);
        check(edge_seen, {what, ": no trip on the first dip"});
        hold(0.5 * timer_length());
        check(por_n === 1'b0, {what, ": released before the second dip"});
        dip(what, again_bottom, again_width);
        judge_pulse(what);
        hold(20e-6);
    endtask

    task automatic judge_assertion(input string what, input real v_bottom, input real duration);
        real v_ast, early, lowest, delay;
        v_ast = dut.v_ast(code, temperature);
        check(edge_seen, {what, ": no assertion"});
        if (edge_seen) begin
            delay = 5.0 * dut.tau(1, temperature);
            if (longest_dip(v_bottom) > delay) delay = longest_dip(v_bottom);
            lowest = v_ast - slope(VTOP - v_bottom, duration)
                     * (delay + slowest_discharge(v_ast)) - 0.002;
            check(edge_vdd <= v_ast + 0.002,
                  $sformatf("%s: assertion at %.4f V, above V_AST %.4f V", what, edge_vdd, v_ast));
            check(edge_vdd >= lowest || edge_vdd <= v_bottom + 1e-9,
                  $sformatf("%s: assertion at %.4f V, later than %.4f V", what, edge_vdd, lowest));
        end
    endtask

    initial begin
        real v_ast, v_rel, t_top, shallow, deep;
        if (!$value$plusargs("code=%d", code) || !$value$plusargs("temp=%f", temperature))
            $fatal(1, "tb_regard: needs +code +temp (and +regard_params)");
        if (code < -8 || code > 7) $fatal(1, "tb_regard: code %0d outside -8..7", code);
        trim = code[3:0];
        wait (dut.loaded);
        #1;
        check(por_n === 1'b0, "por_n not low at 0 V");
        v_rel = dut.v_rel(code, temperature);
        v_ast = dut.v_ast(code, temperature);
        if (v_rel >= VTOP - 0.1)
            $fatal(1, "tb_regard: V_REL %.3f V leaves no room below %.1f V", v_rel, VTOP);

        // core supply first, vdd at 0 V: unknown, then reset
        expect_core(1'bx, 1'bx, "vdd_lv at 0 V");
        ramp_lv(VLV, LV_RAMP);
        hold(10e-6);
        expect_core(1'b0, 1'b1, "vdd at 0 V, vdd_lv up");

        // power-up, the timer idle, one release
        check(dut.tmr == 0.0 && !dut.armd, "power-up: timer not idle at the start");
        rises = 0;
        watch(VTOP, RAMP, 1'b1, 0.0);
        judge_release("power-up", RAMP, 0.0);
        ramp(VTOP, RAMP * (VTOP - vdd) / VTOP);
        hold(50e-6);
        check(por_n === 1'b1, "power-up: not released at the top");
        check(rises == 1 && !dut.restart,
              $sformatf("power-up: %0d releases, restart %b", rises, dut.restart));
        judge_shift("power-up", 1);
        expect_core(1'b1, 1'b0, "power-up");

        // vdd_lv lost for 1 us while released: unknown, then released again
        ramp_lv(0.0, LV_EDGE);
        hold(1e-6);
        expect_core(1'bx, 1'bx, "vdd_lv lost");
        ramp_lv(VLV, LV_EDGE);
        expect_core(1'b1, 1'b0, "vdd_lv back");
        hold(20e-6);

        // shallow dip, 100 mV above V_AST: no trip
        shallow = v_ast + 0.1;
        watch(shallow, DIP, 1'b0, 20e-6);
        check(!edge_seen, $sformatf("shallow dip to %.3f V: asserted", shallow));
        ramp(VTOP, DIP);
        hold(20e-6);

        // deep dip, 200 mV below V_AST: trips, then recovers
        deep = v_ast - 0.2;
        watch(deep, DIP, 1'b0, 20e-6);
        judge_assertion("deep dip", deep, DIP);
        ramp(deep, DIP * (vdd - deep) / (VTOP - deep));
        hold(20e-6);
        check(por_n === 1'b0, "deep dip: not in reset at its bottom");
        judge_shift("deep dip", 0);
        watch(VTOP, DIP, 1'b1, 1e-3);
        check(edge_seen, "recovery: no release");
        check(!edge_seen || edge_vdd >= v_rel - 0.002,
              $sformatf("recovery: release at %.4f V, below V_REL %.4f V", edge_vdd, v_rel));
        ramp(VTOP, DIP * (VTOP - vdd) / (VTOP - deep));
        hold(50e-6);
        judge_shift("recovery", 1);

        // brown-out pulse: a dip to 1.0 V three times as wide as the shortest
        // that trips, then a collapse to 0 V held 5 us
        deep = 3.0 * dut.w_dip(1.0, code, temperature) + 10e-9;
        judge_brown_out("brown-out to 1.0 V", 1.0, deep);
        judge_brown_out("collapse to 0 V", 0.0, 5e-6);

        // restarts: the same dip again inside the reset, and a collapse of
        // 30 ns to 0 V from a release and inside a reset
        judge_retrip("re-trip", 1.0, deep, 1.0, deep);
        shallow = knee_depth() + 0.3;
        dip("short dip above the knee", shallow, 1e-9, 0);
        watch(VTOP, 0.0, 1'b0, 2e-6);
        check(!edge_seen, $sformatf("1 ns dip to %.3f V: tripped", shallow));
        judge_brown_out("30 ns collapse", 0.0, 30e-9);
        judge_retrip("collapse re-trip", 1.0, deep, 0.0, 30e-9);

        // power-down
        watch(0.0, RAMP, 1'b0, 20e-6);
        judge_assertion("power-down", 0.0, RAMP);
        ramp(0.0, RAMP * vdd / VTOP);
        hold(20e-6);
        check(por_n === 1'b0, "power-down: not in reset at 0 V");
        judge_shift("power-down", 0);
        expect_core(1'b0, 1'b1, "power-down, vdd_lv up");

        // vdd first, then vdd_lv in 1 us while the macro holds reset at 1 V
        ramp_lv(0.0, LV_EDGE);
        ramp(1.0, RAMP / VTOP);
        expect_core(1'bx, 1'bx, "vdd first");
        ramp_lv(VLV, 1e-6);
        hold(5e-6);
        expect_core(1'b0, 1'b1, "vdd first, then vdd_lv");
        watch(VTOP, RAMP * (VTOP - 1.0) / VTOP, 1'b1, 1e-3);
        check(edge_seen, "vdd first: no release");
        ramp(VTOP, RAMP * (VTOP - vdd) / VTOP);
        hold(50e-6);
        judge_shift("vdd first", 1);
        watch(0.0, RAMP, 1'b0, 20e-6);
        check(edge_seen, "vdd first: no assertion on the power-down");
        ramp(0.0, RAMP * vdd / VTOP);
        hold(20e-6);

        // fast rise: held for at least the fastest charge after the top
        watch(VTOP, FAST, 1'b1, 0.0);
        check(!edge_seen, "fast rise: released during the rise");
        t_top = $realtime * 1e-9;
        watch(VTOP, 0.0, 1'b1, 1e-3);
        check(edge_seen, "fast rise: no release within 1 ms");
        check(!edge_seen || edge_time - t_top >= fastest_charge() * 0.999 - FAST,
              $sformatf("fast rise: released %.3f us after the top, before the fastest charge %.3f us",
                        (edge_time - t_top) * 1e6, fastest_charge() * 1e6));

        if (failures == 0)
            $display("tb_regard: PASS, code %0d, %0.0f C, %0d checks", code, temperature, checks);
        else
            $fatal(1, "tb_regard: %0d of %0d checks failed, code %0d, %0.0f C",
                   failures, checks, code, temperature);
        $finish;
    end
endmodule
