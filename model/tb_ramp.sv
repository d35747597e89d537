//------------------------------------------------------------------------------
// tb_ramp.sv   One rise and fall of the REGARD model, its figures printed
//------------------------------------------------------------------------------
// Plusargs: regard_params=FILE vdd=V trise=S tfall=S code=N temp=C
// [hold=S] [points=N] [floor=V] [rise_only]
//
// VDD rises from 0 to vdd in trise, holds, falls to 0 in tfall and holds, in
// `points` steps a ramp. Printed, as "name = value" (V, s):
//   vth_high      VDD at the first release above the floor, on the rise
//   vth_low       VDD at the assertion on the fall
//   t_trip        the front end's release less the time VDD passed V_REL
//   t_filter      the release less the front end's release
//   t_hold        the release less the time VDD reached 3.0 V (negative when
//                 the release comes first)
// A rise with no release prints released = 0 and no thresholds. With rise_only
// the run ends after the hold at the top and prints no vth_low.
`timescale 1ns/1fs

module tb_ramp;
    real vdd = 0.0, temperature = 27.0;
    logic [3:0] trim = 4'b0000;
    wire por_n;

    regard_model dut (.vdd(vdd), .trim(trim), .temperature(temperature), .por_n(por_n));

    real v_final, t_rise, t_fall, t_hold_level, floor, v_level;
    int code, points;
    real t_start_fall, t_release, t_assert, v_release, v_assert, t_level, t_rel_level;
    bit seen_release = 0, seen_assert = 0, rise_only = 0;

    // ramp value at time t (s), the exact ramp, not its steps
    function automatic real ramp_at(input real t);
        if (t <= t_rise) return v_final * t / t_rise;
        if (t <= t_start_fall) return v_final;
        if (t <= t_start_fall + t_fall) return v_final * (1.0 - (t - t_start_fall) / t_fall);
        return 0.0;
    endfunction

    function automatic real time_at_level(input real level);
        return t_rise * level / v_final;
    endfunction

    always @(por_n) begin
        real t;
        t = $realtime * 1e-9;
        if (por_n === 1'b1 && !seen_release && t <= t_start_fall && ramp_at(t) > floor) begin
            seen_release = 1;
            t_release = t;
            v_release = ramp_at(t);
        end
        if (por_n === 1'b0 && seen_release && !seen_assert && t > t_start_fall) begin
            seen_assert = 1;
            t_assert = t;
            v_assert = ramp_at(t);
        end
    end

    initial begin
        if (!$value$plusargs("vdd=%f", v_final) || !$value$plusargs("trise=%f", t_rise) ||
            !$value$plusargs("tfall=%f", t_fall) || !$value$plusargs("code=%d", code) ||
            !$value$plusargs("temp=%f", temperature))
            $fatal(1, "tb_ramp: needs +vdd +trise +tfall +code +temp");
        if (!$value$plusargs("hold=%f", t_hold_level)) t_hold_level = 20e-6;
        if (!$value$plusargs("points=%d", points)) points = 4000;
        if (!$value$plusargs("floor=%f", floor)) floor = 0.0;
        rise_only = $test$plusargs("rise_only");
        if (code < -8 || code > 7) $fatal(1, "tb_ramp: code %0d outside -8..7", code);
        trim = code[3:0];
        // the hold after the rise must outlast the filter's slowest charge
        t_start_fall = t_rise + t_hold_level;

        for (int i = 1; i <= points; i++) begin
            #((t_rise / points) * 1e9);
            vdd = v_final * i / points;
        end
        #((t_hold_level) * 1e9);
        if (!rise_only) begin
            for (int i = 1; i <= points; i++) begin
                #((t_fall / points) * 1e9);
                vdd = v_final * (points - i) / points;
            end
            #((t_hold_level) * 1e9);
        end

        if (seen_release) begin
            v_level = dut.v_rel(code, temperature);
            t_rel_level = time_at_level(v_level);
            $display("released = 1");
            $display("vth_high = %.6f", v_release);
            $display("v_rel = %.6f", v_level);
            $display("t_trip = %.6e", dut.t_trip - t_rel_level);
            $display("t_filter = %.6e", t_release - dut.t_trip);
            if (v_final >= 3.0) $display("t_hold = %.6e", t_release - time_at_level(3.0));
            if (seen_assert) $display("vth_low = %.6f", v_assert);
            else if (!rise_only) $display("asserted = 0");
        end else begin
            $display("released = 0");
        end
        $finish;
    end
endmodule
