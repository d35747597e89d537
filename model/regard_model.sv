//------------------------------------------------------------------------------
// regard_model.sv   REGARD power-on and brown-out reset, real-number model
//------------------------------------------------------------------------------
// A timed model of the macro for chip simulations, in the blocks' own terms:
//
//   front end   released once vdd has stayed at or above V_REL for tau_rel;
//               reset once the dose D = integral of dt / W(vdd), taken while
//               vdd stays below V_AST, reaches 1
//               V_REL = v_rel0 - code * v_rel_step,  V_AST = v_ast0 - code * v_ast_step
//               W(v) linear from (V_AST, tau_ast) to (V_AST - 0.3 V, w_shallow),
//               w_shallow below
//   filter      c_filt * filt' = +I_UP(vdd)   while released, up to vdd
//                              = -I_DN(vdd)   in reset
//               and above vdd the junctions draw I_J out of it,
//               I_J = c_filt * CLAMP_RATE * exp((filt - vdd - v_junction) / v_junction_slope)
//               up to the knee where its slope is 1 / r_junction, a line above
//               I_UP = g_up * (vdd - v_up0),  I_DN = k_dn * (vdd - v_dn0)^2
//   Schmitt     por_n rises at filt >= V_SH = v_sh0 + v_sh1 * vdd
//               and falls at filt <= max(V_SL, L_C),
//               V_SL = max(v_sl0 + v_sl1 * vdd, 0)
//   collapse    a fast rise of vdd lifts the Schmitt trigger's middle node
//               through its wake-up coupling, and the armed timer's clamp
//               makes that regenerative: kick follows every change of vdd,
//               never below 0, and decays with tau_kick; L_C of kick / vdd
//               is linear through (kick_knee, level_knee), (kick_mid,
//               level_mid) and (kick_deep, level_deep), level_deep beyond,
//               and falls to V_SL along its first segment below kick_knee.
//               With filt emptied into the junctions while vdd was low, the
//               return of vdd resets the Schmitt trigger: the collapse trip.
//   timer       c_bo * tmr' = -I_BO(vdd),  I_BO = max(g_bo * (vdd - v_bo0), 0)
//               tmr >= V_ARM = v_arm0 + v_arm1 * vdd   while por_n is high
//               filt = 0 while por_n is low and tmr > V_LET = v_let0 + v_let1 * vdd
//               tmr = 0 at the start: a power-up from 0 V finds it idle
//   restart     every trip once released (the front end's reset, or shadow,
//               a copy of filt that the clamp never holds, falling through
//               the Schmitt trigger's level) holds
//               tmr >= V_RST = v_rst0 + v_rst1 * vdd
//               until the sentinel has recovered: charged by I_UP / c_sen
//               from 0 to vdd while the front end is released.
//               The flag armd is clear at the start and set by the first
//               release, so a power-up from 0 V starts no count.
//   shifter     while vdd_lv >= V_LV_VALID:
//                 por_n_lv = por_n       after ls_rel_n (rise), ls_ast_n (fall)
//                 por_lv   = not por_n   after ls_rel_p (fall), ls_ast_p (rise)
//                 reset (por_n_lv 0, por_lv 1) while vdd < ls_vdd, and after
//                 it until a switch of por_n has passed or the front end is
//                 released
//               while vdd_lv < V_LV_VALID: both x, an unpowered core domain
//
// On a ramp both delays of the front end shift its trips by tau times the
// slope, as the block runs measure them; on a step the release comes tau_rel
// after vdd passes V_REL. W at each depth is set so that the shortest dip
// (5 ns edges) that trips the macro with its timer idle, edges included,
// brings D to 1; W of 0 trips as vdd reaches that depth. Below about 1.2 V
// the detector has no supply to trip on, and the collapse trips first. A
// released macro always has its timer armed, so the collapse is taken with
// the clamp's help throughout. The junctions empty filt only in part on a
// short dip. tmr and armd keep their charge while vdd is 0, so a short power
// cycle after a release counts as a brown-out.
//
// The shifter's delays are measured at the corner's vdd and vdd_lv, from
// por_n at VDD/2 to each output at vdd_lv/2. Its input trips at 0.3-0.7 V,
// far below VDD/2, so the release delays come out negative; the model takes
// each delay at 0 or more, to stay causal. A change of por_n within a delay
// cancels the pending one. The model's por_n keeps its level while vdd is
// too low to move it, so after vdd has been below ls_vdd the outputs keep
// the reset that the shifter gives there, until por_n's level is its own
// again: a switch of por_n, once passed on, or a released front end.
//
// Every parameter comes from block runs of the netlist being signed off at
// -40, 27 and 125 C (model/bench.py writes the file); between them the model
// takes the parabola through the three. vdd is held between its changes, and
// the model wakes at the next crossing it foresees, so a ramp's points set the
// resolution of the thresholds and nothing else.
//
// The file is named by the parameter PARAMS or by +regard_params=FILE. An
// unknown trim pin makes por_n unknown, and the core outputs with it.
`timescale 1ns/1fs

module regard_model #(
    parameter string PARAMS = "regard_params.txt",
    // V, least vdd_lv with valid core outputs: the shifter's outputs are
    // right from 0.55 V at ss_cold and -40 C, 0.29 V at tt, 0.03 V at ff_hot
    parameter real   V_LV_VALID = 0.6
) (
    input  real        vdd,            // V, at the macro's vdd pin
    input  real        vdd_lv,         // V, at the macro's vdd_lv pin
    input  logic [3:0] trim,           // trim3..trim0, two's complement code
    input  real        temperature,    // C
    output logic       por_n,          // low holds the chip in reset
    output logic       por_n_lv,       // por_n in the vdd_lv domain
    output logic       por_lv          // its complement, high for reset
);

    //--------------------------------------------------------------------------
    // parameters, three temperatures each
    //--------------------------------------------------------------------------
    localparam int COUNT = 41;
    localparam int V_REL0 = 0, V_REL_STEP = 1, V_AST0 = 2, V_AST_STEP = 3,
                   TAU_REL = 4, TAU_AST = 5, G_UP = 6, V_UP0 = 7, K_DN = 8,
                   V_DN0 = 9, C_FILT = 10, V_SH0 = 11, V_SH1 = 12, V_SL0 = 13,
                   V_SL1 = 14, V_JUNCTION = 15, C_BO = 16, V_ARM0 = 17,
                   V_ARM1 = 18, G_BO = 19, V_BO0 = 20, V_LET0 = 21, V_LET1 = 22,
                   W_SHALLOW = 23, V_JUNCTION_SLOPE = 24, R_JUNCTION = 25,
                   LS_REL_N = 26, LS_REL_P = 27, LS_AST_N = 28, LS_AST_P = 29,
                   LS_VDD = 30, V_RST0 = 31, V_RST1 = 32, C_SEN = 33,
                   TAU_KICK = 34, KICK_KNEE = 35, LEVEL_KNEE = 36, KICK_MID = 37,
                   LEVEL_MID = 38, KICK_DEEP = 39, LEVEL_DEEP = 40;
    localparam real DEPTH_SHALLOW = 0.3;   // V below V_AST, of w_shallow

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
                  "v_sh0", "v_sh1", "v_sl0", "v_sl1", "v_junction", "c_bo",
                  "v_arm0", "v_arm1", "g_bo", "v_bo0", "v_let0", "v_let1",
                  "w_shallow", "v_junction_slope", "r_junction", "ls_rel_n",
                  "ls_rel_p", "ls_ast_n", "ls_ast_p", "ls_vdd", "v_rst0",
                  "v_rst1", "c_sen", "tau_kick", "kick_knee", "level_knee",
                  "kick_mid", "level_mid", "kick_deep", "level_deep"};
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

    // W(v): the dip below V_AST that trips, by its depth
    function automatic real w_dip(input real v, input int code, input real t);   // s
        real top, bottom;
        top = v_ast(code, t);
        bottom = top - DEPTH_SHALLOW;
        if (v <= bottom) return at(W_SHALLOW, t) > 0.0 ? at(W_SHALLOW, t) : 0.0;
        if (v >= top) return at(TAU_AST, t);
        return at(W_SHALLOW, t) + (at(TAU_AST, t) - at(W_SHALLOW, t)) * (v - bottom)
               / DEPTH_SHALLOW;
    endfunction

    // the front end's rate towards its switch, 1/s; 0 where it does not head
    function automatic real rate(input bit released, input real v, input int code,
                                 input real t);
        real w;
        if (!released) return v >= v_rel(code, t) ? 1.0 / at(TAU_REL, t) : 0.0;
        if (v >= v_ast(code, t)) return 0.0;
        w = w_dip(v, code, t);
        return w > 0.0 ? 1.0 / w : 1e30;
    endfunction

    function automatic real i_bo(input real v, input real t);        // A
        real i;
        i = at(G_BO, t) * (v - at(V_BO0, t));
        return i > 0.0 ? i : 0.0;
    endfunction

    function automatic real v_arm(input real v, input real t);       // V
        return at(V_ARM0, t) + at(V_ARM1, t) * v;
    endfunction

    function automatic real v_let(input real v, input real t);       // V
        return at(V_LET0, t) + at(V_LET1, t) * v;
    endfunction

    function automatic real v_rst(input real v, input real t);       // V
        return at(V_RST0, t) + at(V_RST1, t) * v;
    endfunction

    // the Schmitt trigger's falling level, raised by a kick
    function automatic real v_fall(input real v, input real lift, input real t);   // V
        real x, level, x0, x1, l0, l1;
        if (v <= 0.0) return v_sl(v, t);
        x = lift / v;
        if (x >= at(KICK_DEEP, t)) begin
            level = at(LEVEL_DEEP, t);
        end else begin
            if (x >= at(KICK_MID, t)) begin
                x0 = at(KICK_MID, t);   l0 = at(LEVEL_MID, t);
                x1 = at(KICK_DEEP, t);  l1 = at(LEVEL_DEEP, t);
            end else begin
                x0 = at(KICK_KNEE, t);  l0 = at(LEVEL_KNEE, t);
                x1 = at(KICK_MID, t);   l1 = at(LEVEL_MID, t);
            end
            level = l0 + (l1 - l0) * (x - x0) / (x1 - x0);
        end
        if (level > v) level = v;
        return level > v_sl(v, t) ? level : v_sl(v, t);
    endfunction

    // the shifter's delay to a level of por_n, at 0 or more; k_rise for a
    // rise of por_n, k_fall for a fall
    function automatic real ls_delay(input logic level, input int k_rise,
                                     input int k_fall, input real t);   // s
        real d;
        if (level === 1'b1)      d = at(k_rise, t);
        else if (level === 1'b0) d = at(k_fall, t);
        else                     d = 0.0;
        return d > 0.0 ? d : 0.0;
    endfunction


    //--------------------------------------------------------------------------
    // state
    //--------------------------------------------------------------------------
    real dose     = 0.0;       // the front end's way to its switch, 0..1
    bit  released = 0;         // front end released (detb low)
    real tmr      = 0.0;       // V, on the timer's capacitor
    real filt     = 0.0;       // V, on the filter capacitor
    real v_held   = 0.0;       // V, vdd since the last update
    real t_last   = 0.0;       // s
    real t_wake   = -1.0;      // s from now to the next foreseen crossing, -1 none
    real t_trip   = -1.0;      // s, the front end's last release, for benches
    real kick     = 0.0;       // V, vdd's recent rise at the Schmitt trigger's middle node
    real shadow   = 0.0;       // V, filt as it would be without the timer's clamp
    bit  shadow_up = 0;        // the Schmitt trigger's state on shadow
    bit  armd     = 0;         // released once since the start
    bit  restart  = 0;         // the restart follower holds tmr up
    real sen      = 0.0;       // V, the sentinel's recovery, done at vdd

    localparam real EDGE = 1e-12;  // V, a level counts as crossed this close
    localparam real CLAMP_RATE = 1e6;  // V/s out of c_filt at v_junction, as fitted

    // the timer's clamp holds filt at 0
    function automatic bit clamped();
        return por_n === 1'b0 && tmr > v_let(v_held, temperature);
    endfunction

    // states from t_last to now, vdd held at v_held
    task automatic advance(input real now);
        real dt;
        bit  hold;
        dt = now - t_last;
        if (dt > 0.0) begin
            hold = clamped();
            dose = dose + dt * rate(released, v_held, code_of(trim), temperature);
            tmr = tmr - i_bo(v_held, temperature) * dt / at(C_BO, temperature);
            if (tmr < 0.0) tmr = 0.0;
            if (shadow == filt) begin
                filt = filtered(filt, dt);
                shadow = filt;
            end else begin
                filt = filtered(filt, dt);
                shadow = filtered(shadow, dt);
            end
            if (hold) filt = 0.0;
            if (kick > 0.0) kick = kick * $exp(-dt / at(TAU_KICK, temperature));
            if (!released) sen = 0.0;
            else if (restart) sen = sen + i_up(v_held, temperature) * dt / at(C_SEN, temperature);
        end
        clamp();
        follow();
        t_last = now;
    endtask

    // a filter capacitor's voltage after dt, vdd held, unclamped
    function automatic real filtered(input real level, input real dt);
        real current, top;
        current = released ? i_up(v_held, temperature) : -i_dn(v_held, temperature);
        top = level > v_held ? level : v_held;
        level = level + current * dt / at(C_FILT, temperature);
        if (current > 0.0 && level > top) level = top;
        if (level > v_held) level = relaxed(level - v_held, dt) + v_held;
        return level > 0.0 ? level : 0.0;
    endfunction

    // filt less vdd after dt of the junctions' pull, vdd held. Above the
    // knee u_k (current i_k = v_s / r_j) the series resistance gives an
    // exponential settling towards u_k - i_k r_j with tau = r_j c_filt; below
    // it exp(-(u - v_j) / v_s) grows by CLAMP_RATE * t / v_s.
    function automatic real relaxed(input real offset, input real dt);
        real v_j, v_s, r_j, c, i_k, u_k, tau, w, t_knee, rest;
        v_j = at(V_JUNCTION, temperature);
        v_s = at(V_JUNCTION_SLOPE, temperature);
        r_j = at(R_JUNCTION, temperature);
        c   = at(C_FILT, temperature);
        i_k = v_s / r_j;
        u_k = v_j + v_s * $ln(i_k / (c * CLAMP_RATE));
        rest = dt;
        if (offset > u_k) begin
            tau = r_j * c;
            w = offset - u_k + i_k * r_j;
            t_knee = tau * $ln(w / (i_k * r_j));
            if (rest < t_knee) return u_k - i_k * r_j + w * $exp(-rest / tau);
            offset = u_k;
            rest = rest - t_knee;
        end
        return v_j - v_s * $ln($exp(-(offset - v_j) / v_s) + CLAMP_RATE * rest / v_s);
    endfunction

    // filt held by the timer's clamp
    task automatic clamp();
        if (filt < 0.0) filt = 0.0;
        if (clamped()) filt = 0.0;
    endtask

    // tmr lifted by the arm while released and by the restart follower
    task automatic follow();
        if (por_n === 1'b1) armd = 1;
        if (por_n === 1'b1 && tmr < v_arm(v_held, temperature))
            tmr = v_arm(v_held, temperature) > 0.0 ? v_arm(v_held, temperature) : 0.0;
        if (restart && tmr < v_rst(v_held, temperature))
            tmr = v_rst(v_held, temperature) > 0.0 ? v_rst(v_held, temperature) : 0.0;
    endtask

    // a trip of a released macro, by either path, restarts the count once
    // the macro has been released
    task automatic trip_seen();
        if (armd) begin
            restart = 1;
            sen = 0.0;
        end
    endtask

    // switches that the present state calls for
    task automatic decide(input real now);
        int code;
        real falling;
        code = code_of(trim);
        if (rate(released, v_held, code, temperature) == 0.0) begin
            dose = 0.0;
        end else if (dose >= 1.0 - 1e-9 || rate(released, v_held, code, temperature) >= 1e30) begin
            released = !released;
            dose = 0.0;
            if (released) t_trip = now;
            else trip_seen();
        end
        falling = (kick > 0.0 ? v_fall(v_held, kick, temperature) : v_sl(v_held, temperature))
                  + EDGE;
        if (!shadow_up && shadow >= v_sh(v_held, temperature) - EDGE && v_held > 0.0) begin
            shadow_up = 1;
        end else if (shadow_up && shadow <= falling) begin
            shadow_up = 0;
            trip_seen();
        end
        if (restart && released && sen >= v_held - EDGE && v_held > 0.0) restart = 0;
        clamp();
        if (por_n !== 1'b1 && filt >= v_sh(v_held, temperature) - EDGE && v_held > 0.0)
            por_n = 1'b1;
        else if (por_n !== 1'b0 && filt <= falling)
            por_n = 1'b0;
        clamp();
        follow();      // after the Schmitt trigger: a trip on vdd's return arms nothing
    endtask

    // time to the next crossing with vdd held, -1 for none
    function automatic real next_crossing();
        real best, t, level, current, speed;
        int code;
        code = code_of(trim);
        best = -1.0;
        // front end
        speed = rate(released, v_held, code, temperature);
        if (speed > 0.0) best = (1.0 - dose) / speed;
        // sentinel's recovery, and the shadow against the Schmitt trigger
        if (restart && released) begin
            current = i_up(v_held, temperature);
            if (current > 0.0 && v_held > 0.0) begin
                t = (v_held - sen) * at(C_SEN, temperature) / current;
                if (t < 0.0) t = 0.0;
                if (best < 0.0 || t < best) best = t;
            end
        end
        if (released && !shadow_up) begin
            level = v_sh(v_held, temperature);
            current = i_up(v_held, temperature);
            if (current > 0.0 && level < v_held && shadow < level) begin
                t = (level - shadow) * at(C_FILT, temperature) / current;
                if (best < 0.0 || t < best) best = t;
            end
        end else if (!released && shadow_up) begin
            level = v_sl(v_held, temperature);
            current = i_dn(v_held, temperature);
            if (current > 0.0 && shadow > level) begin
                t = (shadow - level) * at(C_FILT, temperature) / current;
                if (best < 0.0 || t < best) best = t;
            end
        end
        // timer against its clamp's level
        if (clamped() && !restart) begin
            current = i_bo(v_held, temperature);
            if (current > 0.0) begin
                t = (tmr - v_let(v_held, temperature)) * at(C_BO, temperature) / current;
                if (best < 0.0 || t < best) best = t;
            end
        end
        // filter against the Schmitt trigger
        if (released && por_n !== 1'b1 && !clamped()) begin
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
    // shifter
    //--------------------------------------------------------------------------
    logic pass_n = 1'b0;       // por_n as passed on to por_n_lv
    logic pass_p = 1'b0;       // por_n as passed on to por_lv
    bit   low_vdd = 1;         // reset held since vdd was below ls_vdd
    logic por_low;             // por_n while vdd was last below ls_vdd

    // pass por_n on to one core output after its delay; a change of por_n
    // within the delay cancels the pending one
    task automatic pass_on(inout logic pass, input int rel, input int ast);
        logic level;
        level = por_n;
        if (pass !== level) begin
            fork
                @(por_n);
                #(ls_delay(level, rel, ast, temperature) * 1e9) pass = level;
            join_any
            disable fork;
        end else begin
            @(por_n);
        end
    endtask

    always begin : to_por_n_lv
        wait (loaded);
        pass_on(pass_n, LS_REL_N, LS_AST_N);
    end

    always begin : to_por_lv
        wait (loaded);
        pass_on(pass_p, LS_REL_P, LS_AST_P);
    end

    // s until a kick no longer raises the Schmitt trigger's falling level,
    // 0 when it does not now
    function automatic real kick_settles(input real now);
        real left, knee;
        if (kick <= 0.0 || v_held <= 0.0) return 0.0;
        left = kick * $exp(-(now - t_last) / at(TAU_KICK, temperature));
        knee = at(KICK_KNEE, temperature) * v_held;
        return left > knee ? at(TAU_KICK, temperature) * $ln(left / knee) : 0.0;
    endfunction

    // A collapse is decided as vdd returns, so the front end's release lets
    // the core outputs go only once the kick has settled.
    always begin : below_ls_vdd
        real wait_s;
        wait (loaded);
        wait_s = kick_settles($realtime * 1e-9);
        if (vdd < at(LS_VDD, temperature)) begin
            low_vdd = 1;
            por_low = por_n;
        end else if (low_vdd && pass_n === por_n && pass_p === por_n
                     && (por_n !== por_low || (released && wait_s == 0.0))) begin
            low_vdd = 0;
        end
        if (low_vdd && wait_s > 0.0) begin
            fork
                @(vdd or por_n or pass_n or pass_p or released or temperature);
                #(wait_s * 1e9 * (1.0 + 1e-9) + 1e-6);
            join_any
            disable fork;
        end else begin
            @(vdd or por_n or pass_n or pass_p or released or temperature);
        end
    end

    always begin : core_outputs
        wait (loaded);
        if (vdd_lv < V_LV_VALID) begin
            por_n_lv = 1'bx;
            por_lv   = 1'bx;
        end else if (low_vdd) begin
            por_n_lv = 1'b0;
            por_lv   = 1'b1;
        end else begin
            por_n_lv = pass_n;
            por_lv   = ~pass_p;
        end
        @(vdd_lv or low_vdd or pass_n or pass_p);
    end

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
        kick = kick + vdd - v_held;
        if (kick < 0.0) kick = 0.0;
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
