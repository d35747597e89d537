//------------------------------------------------------------------------------
// tb_dip.sv   One supply dip of the REGARD model, trip and pulse
//------------------------------------------------------------------------------
// Plusargs: regard_params=FILE vdd=V depth=V width=S edge=S code=N temp=C
// [t_up=S] [t_dip=S] [after=S] [judge=V] [points=N]
//
// VDD rises from 0 to vdd in t_up and holds. At t_dip it falls to depth in one
// edge, holds, and comes back in another, width apart between the edges'
// midpoints; the run ends `after` past the dip. Printed, as "name = value" (s):
//   released   por_n high at the dip's start (1 or 0)
//   low_s      time with por_n low, from the dip's start to the end
//   trip_s     the same, counted only while VDD is above judge
//   por_end    por_n at the end (1 or 0)
`timescale 1ns/1fs

module tb_dip;
    real vdd = 0.0, temperature = 27.0;
    logic [3:0] trim = 4'b0000;
    wire por_n;

    regard_model dut (.vdd(vdd), .trim(trim), .temperature(temperature), .por_n(por_n));

    real v_top, depth, width, t_edge, t_up, t_dip, after, judge;
    int  code, points;

    //--------------------------------------------------------------------------
    // time with por_n low after the dip's start
    //--------------------------------------------------------------------------
    real low_s = 0.0, trip_s = 0.0, t_mark = 0.0;
    bit  low_now = 0, trip_now = 0, counting = 0;

    // the interval since the last change, then the state from now on
    task automatic account();
        real now;
        now = $realtime * 1e-9;
        if (counting) begin
            if (low_now)  low_s  = low_s  + (now - t_mark);
            if (trip_now) trip_s = trip_s + (now - t_mark);
        end
        t_mark = now;
        if (counting && $isunknown(por_n))
            $fatal(1, "tb_dip: por_n unknown at %0.3f us", now * 1e6);
        low_now  = (por_n === 1'b0);
        trip_now = low_now && vdd > judge;
    endtask

    always @(por_n) account();

    // vdd to a level, then the count brought up to date
    task automatic set_vdd(input real level);
        vdd = level;
        account();
    endtask

    // linear ramp from the present level in `steps` points
    task automatic ramp(input real target, input real duration, input int steps);
        real start;
        start = vdd;
        for (int i = 1; i <= steps; i++) begin
            #((duration / steps) * 1e9);
            set_vdd(start + (target - start) * i / steps);
        end
    endtask

    //--------------------------------------------------------------------------
    // power-up, dip, pulse
    //--------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("vdd=%f", v_top) || !$value$plusargs("depth=%f", depth) ||
            !$value$plusargs("width=%f", width) || !$value$plusargs("edge=%f", t_edge) ||
            !$value$plusargs("code=%d", code) || !$value$plusargs("temp=%f", temperature))
            $fatal(1, "tb_dip: needs +vdd +depth +width +edge +code +temp");
        if (!$value$plusargs("t_up=%f", t_up))     t_up   = 20e-6;
        if (!$value$plusargs("t_dip=%f", t_dip))   t_dip  = 40e-6;
        if (!$value$plusargs("after=%f", after))   after  = 100e-6;
        if (!$value$plusargs("judge=%f", judge))   judge  = 2.0;
        if (!$value$plusargs("points=%d", points)) points = 20;
        if (code < -8 || code > 7) $fatal(1, "tb_dip: code %0d outside -8..7", code);
        if (width < t_edge) $fatal(1, "tb_dip: width %g s shorter than the edge %g s", width, t_edge);
        if (t_dip <= t_up) $fatal(1, "tb_dip: the dip starts before the rise ends");
        trim = code[3:0];

        ramp(v_top, t_up, 2000);
        #((t_dip - t_up) * 1e9);
        $display("released = %0d", por_n === 1'b1);

        // the dip, its flat part width less one edge
        account();
        counting = 1;
        ramp(depth, t_edge, points);
        #((width - t_edge) * 1e9);
        ramp(v_top, t_edge, points);
        #(after * 1e9);
        account();

        $display("low_s = %.6e", low_s);
        $display("trip_s = %.6e", trip_s);
        $display("por_end = %0d", por_n === 1'b1);
        $finish;
    end
endmodule
