//------------------------------------------------------------------------------
// regard_model.sv   REGARD power-on and brown-out reset, real-number model
//------------------------------------------------------------------------------
// A timed model of the macro for chip simulations, in the blocks' own terms:
//
//   front end   v_fe' = (vdd - v_fe) / tau          its view of the supply
//               released when v_fe >= V_REL(code, T), reset when v_fe <= V_AST(code, T)
//               V_REL = v_rel0 - code * v_rel_step,  V_AST = v_ast0 - code * v_ast_step
//   filter      c_filt * filt' = +I_UP(vdd)   while released
//                              = -I_DN(vdd)   in reset,      0 <= filt <= vdd
//               I_UP = g_up * (vdd - v_up0),  I_DN = k_dn * (vdd - v_dn0)^2
//   Schmitt     por_n rises at filt >= V_SH = v_sh0 + v_sh1 * vdd
//               and falls at filt <= V_SL = max(v_sl0 + v_sl1 * vdd, 0)
//
// Every parameter comes from block runs of the netlist being signed off at
// -40, 27 and 125 C (model/bench.py writes the file); between them the model
// takes the parabola through the three. vdd is held between its changes, and
// the model wakes at the next crossing it foresees, so a ramp's points set the
// resolution of the thresholds and nothing else.
//
// The file is named by the parameter PARAMS or by +regard_params=FILE. An
// unknown trim pin makes por_n unknown.
`timescale 1ns/1fs

module regard_model #(
    parameter string PARAMS = "regard_params.txt"
) (
    input  real        vdd,            // V, at the macro's vdd pin
    input  logic [3:0] trim,           // trim3..trim0, two's complement code
    input  real        temperature,    // C
    output logic       por_n           // low holds the chip in reset
);

    //--------------------------------------------------------------------------
    // parameters, three temperatures each
    //--------------------------------------------------------------------------
    localparam int COUNT = 15;
    localparam int V_REL0 = 0, V_REL_STEP = 1, V_AST0 = 2, V_AST_STEP = 3,
                   TAU_REL = 4, TAU_AST = 5, G_UP = 6, V_UP0 = 7, K_DN = 8,
                   V_DN0 = 9, C_FILT = 10, V_SH0 = 11, V_SH1 = 12, V_SL0 = 13,
                   V_SL1 = 14;

    real table_value [0:3*COUNT-1];    // parameter k at temperature j: 3*k + j
    bit  table_set   [0:3*COUNT-1];
    real table_temp  [0:2];
    int  temps_found;
    bit  loaded = 0;

    // names in the order of the indices above
    function automatic int index_of(input string name);
        string names [0:COUNT-1];
        names = '{"v_rel0", "v_rel_step", "v_ast0", "v_ast_step", "tau_rel",
                  "tau_ast", "g_up", "v_up0", "k_dn", "v_dn0", "c_filt",
                  "v_sh0", "v_sh1", "v_sl0", "v_sl1"};
        for (int k = 0; k < COUNT; k++)
            if (names[k] == name) return k;
        return -1;
    endfunction

    // "name temperature value" lines; lines starting with # are comments
    task automatic load(input string path);
        int fd, k, j, fields;
        string line, name, rest;
        real t, value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "regard_model: cannot open parameter file %s", path);
        temps_found = 0;
        for (int i = 0; i < 3*COUNT; i++) table_set[i] = 0;
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            fields = $sscanf(line, "%s %f %f %s", name, t, value, rest);
            k = index_of(name);
            if (fields != 3 || k < 0)
                $fatal(1, "regard_model: %s: garbled line: %s", path, line);
            j = -1;
            for (int i = 0; i < temps_found; i++) if (table_temp[i] == t) j = i;
            if (j < 0) begin
                if (temps_found == 3)
                    $fatal(1, "regard_model: %s: more than three temperatures", path);
                table_temp[temps_found] = t;
                j = temps_found;
                temps_found++;
            end
            if (table_set[3*k + j])
                $fatal(1, "regard_model: %s: %s at %0.1f C given twice", path, name, t);
            table_value[3*k + j] = value;
            table_set[3*k + j] = 1;
        end
        $fclose(fd);
        if (temps_found != 3)
            $fatal(1, "regard_model: %s: needs three temperatures", path);
        for (int i = 0; i < 3*COUNT; i++)
            if (!table_set[i])
                $fatal(1, "regard_model: %s: a parameter is missing at %0.1f C",
                       path, table_temp[i % 3]);
        loaded = 1;
    endtask

    // a parameter at temperature T: the parabola through the three, kept
    // for the last temperature asked
    real cache_value [0:COUNT-1];
    real cache_temp = -1e9;

    function automatic real at(input int k, input real t);
        if (t != cache_temp) begin
            for (int i = 0; i < COUNT; i++) cache_value[i] = parabola(i, t);
            cache_temp = t;
        end
        return cache_value[k];
    endfunction

    function automatic real parabola(input int k, input real t);
        real sum, weight;
        sum = 0.0;
        for (int i = 0; i < 3; i++) begin
            weight = 1.0;
            for (int j = 0; j < 3; j++)
                if (j != i)
                    weight = weight * (t - table_temp[j]) / (table_temp[i] - table_temp[j]);
            sum = sum + weight * table_value[3*k + i];
        end
        return sum;
    endfunction

    //--------------------------------------------------------------------------
    // the blocks' equations
    //--------------------------------------------------------------------------
    function automatic int code_of(input logic [3:0] pins);
        return $signed(pins);
    endfunction

    function automatic real v_rel(input int code, input real t);     // V
        return at(V_REL0, t) - code * at(V_REL_STEP, t);
    endfunction

    function automatic real v_ast(input int code, input real t);     // V
        return at(V_AST0, t) - code * at(V_AST_STEP, t);
    endfunction

    function automatic real i_up(input real v, input real t);        // A
        real i;
        i = at(G_UP, t) * (v - at(V_UP0, t));
        return i > 0.0 ? i : 0.0;
    endfunction

    function automatic real i_dn(input real v, input real t);        // A
        real over;
        over = v - at(V_DN0, t);
        return over > 0.0 ? at(K_DN, t) * over * over : 0.0;
    endfunction

    function automatic real v_sh(input real v, input real t);        // V
        return at(V_SH0, t) + at(V_SH1, t) * v;
    endfunction

    function automatic real v_sl(input real v, input real t);        // V
        real level;
        level = at(V_SL0, t) + at(V_SL1, t) * v;
        return level > 0.0 ? level : 0.0;
    endfunction

    function automatic real tau(input bit released, input real t);   // s
        return released ? at(TAU_AST, t) : at(TAU_REL, t);
    endfunction

    //--------------------------------------------------------------------------
    // state
    //--------------------------------------------------------------------------
    real v_fe     = 0.0;       // V, the front end's view of vdd
    bit  released = 0;         // front end released (detb low)
    real filt     = 0.0;       // V, on the filter capacitor
    real v_held   = 0.0;       // V, vdd since the last update
    real t_last   = 0.0;       // s
    real t_wake   = -1.0;      // s from now to the next foreseen crossing, -1 none
    real t_trip   = -1.0;      // s, the front end's last release, for benches

    localparam real EDGE = 1e-12;  // V, a level counts as crossed this close

    // states from t_last to now, vdd held at v_held
    task automatic advance(input real now);
        real dt, current;
        dt = now - t_last;
        if (dt > 0.0) begin
            v_fe = v_held + (v_fe - v_held) * $exp(-dt / tau(released, temperature));
            current = released ? i_up(v_held, temperature) : -i_dn(v_held, temperature);
            filt = filt + current * dt / at(C_FILT, temperature);
        end
        if (filt > v_held) filt = v_held;
        if (filt < 0.0) filt = 0.0;
        t_last = now;
    endtask

    // switches that the present state calls for
    task automatic decide(input real now);
        int code;
        code = code_of(trim);
        if (!released && v_fe >= v_rel(code, temperature) - EDGE) begin
            released = 1;
            t_trip = now;
        end else if (released && v_fe <= v_ast(code, temperature) + EDGE) begin
            released = 0;
        end
        if (filt > v_held) filt = v_held;
        if (por_n !== 1'b1 && filt >= v_sh(v_held, temperature) - EDGE && v_held > 0.0)
            por_n = 1'b1;
        else if (por_n !== 1'b0 && filt <= v_sl(v_held, temperature) + EDGE)
            por_n = 1'b0;
    endtask

    // time to the next crossing with vdd held, -1 for none
    function automatic real next_crossing();
        real best, t, level, current, time_constant;
        int code;
        code = code_of(trim);
        best = -1.0;
        time_constant = tau(released, temperature);
        // front end
        if (!released) begin
            level = v_rel(code, temperature);
            if (v_held > level && v_fe < level)
                best = time_constant * $ln((v_held - v_fe) / (v_held - level));
        end else begin
            level = v_ast(code, temperature);
            if (v_held < level && v_fe > level)
                best = time_constant * $ln((v_fe - v_held) / (level - v_held));
        end
        // filter against the Schmitt trigger
        if (released && por_n !== 1'b1) begin
            level = v_sh(v_held, temperature);
            current = i_up(v_held, temperature);
            if (current > 0.0 && level < v_held && filt < level) begin
                t = (level - filt) * at(C_FILT, temperature) / current;
                if (best < 0.0 || t < best) best = t;
            end
        end else if (!released && por_n !== 1'b0) begin
            level = v_sl(v_held, temperature);
            current = i_dn(v_held, temperature);
            if (current > 0.0 && filt > level) begin
                t = (filt - level) * at(C_FILT, temperature) / current;
                if (best < 0.0 || t < best) best = t;
            end
        end
        return best;
    endfunction

    //--------------------------------------------------------------------------
    // event loop
    //--------------------------------------------------------------------------
    real now;
    initial begin
        string path;
        if (!$value$plusargs("regard_params=%s", path)) path = PARAMS;
        load(path);
        por_n = 1'b0;
    end

    always begin
        wait (loaded);
        now = $realtime * 1e-9;
        advance(now);
        v_held = vdd;
        if ($isunknown(trim)) begin
            por_n = 1'bx;
        end else begin
            if (por_n === 1'bx) por_n = 1'b0;
            decide(now);
            decide(now);      // a release may allow the Schmitt trigger's switch
        end
        t_wake = $isunknown(trim) ? -1.0 : next_crossing();
        if (t_wake >= 0.0) begin
            fork
                @(vdd or trim or temperature);
                #(t_wake * 1e9 * (1.0 + 1e-9) + 1e-6);
            join_any
            disable fork;
        end else begin
            @(vdd or trim or temperature);
        end
    end

endmodule
