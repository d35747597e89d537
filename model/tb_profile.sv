//------------------------------------------------------------------------------
// tb_profile.sv   The REGARD model on a supply profile, reset time in windows
//------------------------------------------------------------------------------
// Plusargs: regard_params=FILE profile=FILE code=N temp=C [points=N]
//
// The profile file holds lines "point T V" (s, V; vdd linear between them,
// in `points` steps a sloped segment) and "window T0 T1 VMIN". Printed for
// the k-th window, as "name = value":
//   low<k>    time in T0..T1 that por_n is not high while vdd is above VMIN (s)
//   rises<k>  releases in T0..T1, por_n rising to high while vdd is above VMIN
// and at the end "windows = N".
`timescale 1ns/1fs

module tb_profile;
    real vdd = 0.0, temperature = 27.0;
    logic [3:0] trim = 4'b0000;
    wire por_n;

    regard_model dut (.vdd(vdd), .trim(trim), .temperature(temperature), .por_n(por_n));

    real point_t [$], point_v [$];
    real window_start [$], window_stop [$], window_floor [$], window_low [$];
    int  window_rises [$];
    int code, points;

    // reset time of every window from t_last to now, in the state held
    // since; then the state from now on
    real t_last = 0.0, v_last = 0.0;
    bit  low_last = 1;
    task automatic count(input real now);
        real from, to;
        for (int k = 0; k < window_start.size(); k++) begin
            from = t_last > window_start[k] ? t_last : window_start[k];
            to   = now < window_stop[k] ? now : window_stop[k];
            if (to > from && low_last && v_last > window_floor[k])
                window_low[k] += to - from;
        end
        t_last = now;
        v_last = vdd;
        low_last = por_n !== 1'b1;
    endtask

    always @(por_n or vdd) count($realtime * 1e-9);

    // releases
    always @(posedge por_n) begin
        real now;
        now = $realtime * 1e-9;
        for (int k = 0; k < window_start.size(); k++)
            if (now >= window_start[k] && now <= window_stop[k] && vdd > window_floor[k])
                window_rises[k]++;
    end

    task automatic read_profile(input string path);
        int fd, fields;
        string line, kind;
        real a, b, c;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tb_profile: cannot open profile %s", path);
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            fields = $sscanf(line, "%s %f %f %f", kind, a, b, c);
            if (kind == "point" && fields == 3) begin
                if (point_t.size() > 0 && a < point_t[$])
                    $fatal(1, "tb_profile: %s: points out of order: %s", path, line);
                point_t.push_back(a);
                point_v.push_back(b);
            end else if (kind == "window" && fields == 4 && b > a) begin
                window_start.push_back(a);
                window_stop.push_back(b);
                window_floor.push_back(c);
                window_low.push_back(0.0);
                window_rises.push_back(0);
            end else begin
                $fatal(1, "tb_profile: %s: garbled line: %s", path, line);
            end
        end
        $fclose(fd);
        if (point_t.size() < 2 || window_start.size() == 0)
            $fatal(1, "tb_profile: %s: needs two points and a window", path);
    endtask

    initial begin
        string params, path;
        if (!$value$plusargs("profile=%s", path) || !$value$plusargs("code=%d", code) ||
            !$value$plusargs("temp=%f", temperature))
            $fatal(1, "tb_profile: needs +profile +code +temp (and +regard_params)");
        if (!$value$plusargs("points=%d", points)) points = 200;
        if (code < -8 || code > 7) $fatal(1, "tb_profile: code %0d outside -8..7", code);
        trim = code[3:0];
        read_profile(path);
        wait (dut.loaded);
        vdd = point_v[0];
        #((point_t[0]) * 1e9);
        for (int i = 1; i < point_t.size(); i++) begin
            if (point_v[i] == point_v[i-1]) begin
                #((point_t[i] - point_t[i-1]) * 1e9);
            end else begin
                for (int j = 1; j <= points; j++) begin
                    #((point_t[i] - point_t[i-1]) / points * 1e9);
                    vdd = point_v[i-1] + (point_v[i] - point_v[i-1]) * j / points;
                end
            end
        end
        count($realtime * 1e-9);
        for (int k = 0; k < window_start.size(); k++) begin
            $display("low%0d = %.6e", k, window_low[k]);
            $display("rises%0d = %0d", k, window_rises[k]);
        end
        $display("windows = %0d", window_start.size());
        $finish;
    end
endmodule
