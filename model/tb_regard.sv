//------------------------------------------------------------------------------
// tb_regard.sv   Self-checking testbench of the REGARD model
//------------------------------------------------------------------------------
// Plusargs: regard_params=FILE code=N temp=C
//
// A power-up, a shallow dip that must not trip, a deep dip that must, a
// recovery, a power-down and a fast rise, each judged against the model's own
// levels at the code and temperature given:
//   - por_n is never unknown;
//   - a release comes no lower than V_REL and no later than the front end's lag
//     and the slowest charge of the filter allow;
//   - an assertion comes no higher than V_AST and no later than the lag and
//     the slowest discharge allow;
//   - after a fast rise, the release waits at least the fastest charge,
//     less the rise.
// Ends with "tb_regard: PASS" or $fatal with the count of failed checks.
`timescale 1ns/1fs

module tb_regard;
    real vdd = 0.0, temperature = 27.0;
    logic [3:0] trim = 4'b0000;
    wire por_n;

    regard_model dut (.vdd(vdd), .trim(trim), .temperature(temperature), .por_n(por_n));

    localparam real VTOP  = 3.3;     // V
    localparam real RAMP  = 100e-6;  // s, power-up and power-down
    localparam real DIP   = 10e-6;   // s, each edge of a dip
    localparam real FAST  = 10e-9;   // s, the fast rise
    localparam int  STEPS = 2000;    // points a ramp

    int code, checks = 0, failures = 0;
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

    // linear ramp of vdd from its present value, in STEPS points
    task automatic ramp(input real target, input real duration);
        real start;
        start = vdd;
        for (int i = 1; i <= STEPS; i++) begin
            #((duration / STEPS) * 1e9);
            vdd = start + (target - start) * i / STEPS;
        end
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

    task automatic judge_assertion(input string what, input real v_bottom, input real duration);
        real v_ast, early, lowest;
        v_ast = dut.v_ast(code, temperature);
        check(edge_seen, {what, ": no assertion"});
        if (edge_seen) begin
            lowest = v_ast - slope(VTOP - v_bottom, duration)
                     * (5.0 * dut.tau(1, temperature) + slowest_discharge(v_ast)) - 0.002;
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

        // power-up
        watch(VTOP, RAMP, 1'b1, 0.0);
        judge_release("power-up", RAMP, 0.0);
        ramp(VTOP, RAMP * (VTOP - vdd) / VTOP);
        hold(50e-6);
        check(por_n === 1'b1, "power-up: not released at the top");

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
        watch(VTOP, DIP, 1'b1, 1e-3);
        check(edge_seen, "recovery: no release");
        check(!edge_seen || edge_vdd >= v_rel - 0.002,
              $sformatf("recovery: release at %.4f V, below V_REL %.4f V", edge_vdd, v_rel));
        ramp(VTOP, DIP * (VTOP - vdd) / (VTOP - deep));
        hold(50e-6);

        // power-down
        watch(0.0, RAMP, 1'b0, 20e-6);
        judge_assertion("power-down", 0.0, RAMP);
        ramp(0.0, RAMP * vdd / VTOP);
        hold(20e-6);
        check(por_n === 1'b0, "power-down: not in reset at 0 V");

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
