// Thorac power-on reset and brown-out macro, behavioural model
`include "constants.vams"
`include "disciplines.vams"

// smooth step from 0 to 1 around zero
`define STEP(x, width) (0.5 * (1.0 + tanh((x) / (width))))

module thorac_por(AC_P, AC_N, VDD, VSS, RST, EN, TRIM);
    inout AC_P, AC_N, VDD, VSS, RST, EN;
    input TRIM;
    electrical AC_P, AC_N, VDD, VSS, RST, EN, TRIM;

    // states, each a share from 0 to 1, held on CSTATE (1 nF) to keep their currents moderate
    electrical trip;     // detector tripped (TRIG_N low)
    electrical reset;    // RST_I
    electrical ramp;     // delay capacitor, 1 at DONE
    electrical enable;   // EN latch
    electrical armed;    // SHDN released

    // rectifier: current in A at supplies {0 0.2 0.4 0.6 0.8 1.2 1.6 2.0} V,
    // drops of 30, 100, 300 and 600 mV from the input to VDD
    parameter real rect_a0 = 1e-11, rect_a1 = 1e-11, rect_a2 = 5e-8, rect_a3 = 4.5e-7,
                   rect_a4 = 1.3e-6, rect_a5 = 4e-6, rect_a6 = 7e-6, rect_a7 = 9.8e-6;
    parameter real rect_b0 = 1.3e-10, rect_b1 = 1.2e-8, rect_b2 = 8.7e-7, rect_b3 = 8.8e-6,
                   rect_b4 = 2.1e-5, rect_b5 = 5e-5, rect_b6 = 7.7e-5, rect_b7 = 9.9e-5;
    parameter real rect_c0 = 2.2e-8, rect_c1 = 1.8e-6, rect_c2 = 2.8e-5, rect_c3 = 7.6e-5,
                   rect_c4 = 1.3e-4, rect_c5 = 2.6e-4, rect_c6 = 3.6e-4, rect_c7 = 4.1e-4;
    parameter real rect_d0 = 1.6e-5, rect_d1 = 7.5e-5, rect_d2 = 1.6e-4, rect_d3 = 2.7e-4,
                   rect_d4 = 3.9e-4, rect_d5 = 6.3e-4, rect_d6 = 7.8e-4, rect_d7 = 8.2e-4;

    // detector: DC trip, and a lag trip_tau * exp(-|VDD - trip_v| / trip_slope),
    // with TRIM low (trip_*) and high (trim_trip_*)
    parameter real trip_v = 0.5;
    parameter real trip_width = 2e-3;
    parameter real trip_tau = 10e-6 from (0:inf);
    parameter real trip_slope = 25e-3 from (0:inf);
    parameter real trim_trip_v = 0.59;
    parameter real trim_trip_tau = 10e-6 from (0:inf);
    parameter real trim_trip_slope = 25e-3 from (0:inf);

    // shutdown: SHDN release on a rising supply, with a lag like the detector's
    parameter real release_v = 0.44;
    parameter real release_tau = 10e-6 from (0:inf);
    parameter real release_slope = 25e-3 from (0:inf);
    parameter real shutdown_width = 2e-3;

    // brown-out: V_sd at the EN fall, and the time from a drop under V_sd to the
    // EN fall, in s, at depths {5 10 20 40 60 80 120 160 200} mV under it
    parameter real vsd = 0.44;
    parameter real vsd_d0 = 4.8e-6, vsd_d1 = 3e-6, vsd_d2 = 1.8e-6, vsd_d3 = 1.2e-6, vsd_d4 = 1.15e-6,
                   vsd_d5 = 1.3e-6, vsd_d6 = 2.2e-6, vsd_d7 = 4.4e-6, vsd_d8 = 1e-5;

    // delays in s at supplies {0.4 0.45 0.5 0.55 0.6 0.7 0.8 1.0 1.3 1.98} V:
    // TRIG_N to RST, START to DONE, DONE to EN
    parameter real reset_d0 = 2.8e-6, reset_d1 = 1.4e-6, reset_d2 = 7e-7, reset_d3 = 3.6e-7, reset_d4 = 1.8e-7,
                   reset_d5 = 4.3e-8, reset_d6 = 1.2e-8, reset_d7 = 2.8e-9, reset_d8 = 1.1e-9, reset_d9 = 5e-10;
    parameter real delay_d0 = 1.7e-6, delay_d1 = 6.7e-7, delay_d2 = 3.4e-7, delay_d3 = 2.1e-7, delay_d4 = 1.6e-7,
                   delay_d5 = 1.1e-7, delay_d6 = 9e-8, delay_d7 = 6.6e-8, delay_d8 = 5e-8, delay_d9 = 4.3e-8;
    parameter real enable_d0 = 5.7e-6, enable_d1 = 2.7e-6, enable_d2 = 1.4e-6, enable_d3 = 6.9e-7, enable_d4 = 3.5e-7,
                   enable_d5 = 9.2e-8, enable_d6 = 2.6e-8, enable_d7 = 5.4e-9, enable_d8 = 1.7e-9, enable_d9 = 6e-10;

    // supply current: idle in NORMAL at idle_vdd, and the detector's branch at 1.98 V
    parameter real idle_i = 0.4e-6 from [0:inf);
    parameter real idle_vdd = 1.8 from (0:inf);
    parameter real sense_i = 30e-6 from [0:inf);
    parameter real sense_power = 2.0;

    // state loss under the supply forget_v, within about forget_tau
    parameter real forget_v = 0.2;
    parameter real forget_width = 10e-3 from (0:inf);
    parameter real forget_tau = 0.2e-6 from (0:inf);

    parameter real rout = 1e3 from (0:inf);

    real vdd, vac, d, irect;
    real trim, trip_level, lag_tau, lag_slope;
    real trip_target, tau_trip, tau_release, share, release_target, threshold;
    real tau_reset, tau_enable, delay, start, done, set, clear, gate, en_share;
    real forget, CSTATE;

    // log-linear interpolation on the delay tables' supply grid
    analog function real delay_table;
        input v, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9;
        real v, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9;
        real v0, v1, ya, yb, share;
        begin
            if (v < 0.45) begin v0 = 0.4; v1 = 0.45; ya = y0; yb = y1; end
            else if (v < 0.5) begin v0 = 0.45; v1 = 0.5; ya = y1; yb = y2; end
            else if (v < 0.55) begin v0 = 0.5; v1 = 0.55; ya = y2; yb = y3; end
            else if (v < 0.6) begin v0 = 0.55; v1 = 0.6; ya = y3; yb = y4; end
            else if (v < 0.7) begin v0 = 0.6; v1 = 0.7; ya = y4; yb = y5; end
            else if (v < 0.8) begin v0 = 0.7; v1 = 0.8; ya = y5; yb = y6; end
            else if (v < 1.0) begin v0 = 0.8; v1 = 1.0; ya = y6; yb = y7; end
            else if (v < 1.3) begin v0 = 1.0; v1 = 1.3; ya = y7; yb = y8; end
            else begin v0 = 1.3; v1 = 1.98; ya = y8; yb = y9; end
            // held at the grid's ends, at most 1 ms below it
            share = min(max((v - v0) / (v1 - v0), -6.0), 1.0);
            delay_table = min(exp(ln(ya) + share * (ln(yb) - ln(ya))), 1e-3);
        end
    endfunction

    // log-linear interpolation on the brown-out depths
    analog function real depth_table;
        input depth, y0, y1, y2, y3, y4, y5, y6, y7, y8;
        real depth, y0, y1, y2, y3, y4, y5, y6, y7, y8;
        real d0, d1, ya, yb, share;
        begin
            if (depth < 0.01) begin d0 = 0.005; d1 = 0.01; ya = y0; yb = y1; end
            else if (depth < 0.02) begin d0 = 0.01; d1 = 0.02; ya = y1; yb = y2; end
            else if (depth < 0.04) begin d0 = 0.02; d1 = 0.04; ya = y2; yb = y3; end
            else if (depth < 0.06) begin d0 = 0.04; d1 = 0.06; ya = y3; yb = y4; end
            else if (depth < 0.08) begin d0 = 0.06; d1 = 0.08; ya = y4; yb = y5; end
            else if (depth < 0.12) begin d0 = 0.08; d1 = 0.12; ya = y5; yb = y6; end
            else if (depth < 0.16) begin d0 = 0.12; d1 = 0.16; ya = y6; yb = y7; end
            else begin d0 = 0.16; d1 = 0.2; ya = y7; yb = y8; end
            // out to twice the first depth above, and on down the supply below, at most 1 ms
            share = max((depth - d0) / (d1 - d0), -1.0);
            depth_table = min(exp(ln(ya) + share * (ln(yb) - ln(ya))), 1e-3);
        end
    endfunction

    // rectifier current, log-linear in the supply and in the log of the drop
    analog function real rect_row;
        input v, y0, y1, y2, y3, y4, y5, y6, y7;
        real v, y0, y1, y2, y3, y4, y5, y6, y7;
        real v0, v1, ya, yb, share;
        begin
            if (v < 0.2) begin v0 = 0.0; v1 = 0.2; ya = y0; yb = y1; end
            else if (v < 0.4) begin v0 = 0.2; v1 = 0.4; ya = y1; yb = y2; end
            else if (v < 0.6) begin v0 = 0.4; v1 = 0.6; ya = y2; yb = y3; end
            else if (v < 0.8) begin v0 = 0.6; v1 = 0.8; ya = y3; yb = y4; end
            else if (v < 1.2) begin v0 = 0.8; v1 = 1.2; ya = y4; yb = y5; end
            else if (v < 1.6) begin v0 = 1.2; v1 = 1.6; ya = y5; yb = y6; end
            else begin v0 = 1.6; v1 = 2.0; ya = y6; yb = y7; end
            share = min(max((v - v0) / (v1 - v0), 0.0), 1.0);
            rect_row = ln(ya) + share * (ln(yb) - ln(ya));
        end
    endfunction

    analog function real rectifier;
        input v, drop, a0, a1, a2, a3, a4, a5, a6, a7, b0, b1, b2, b3, b4, b5, b6, b7,
              c0, c1, c2, c3, c4, c5, c6, c7, d0, d1, d2, d3, d4, d5, d6, d7;
        real v, drop, a0, a1, a2, a3, a4, a5, a6, a7, b0, b1, b2, b3, b4, b5, b6, b7,
             c0, c1, c2, c3, c4, c5, c6, c7, d0, d1, d2, d3, d4, d5, d6, d7;
        real lo, hi, x, x0, x1, share;
        begin
            // the drop on a log scale; a reverse drop blocks
            x = ln(0.5 * (drop + sqrt(drop * drop + 1e-8)));
            if (x < ln(0.1)) begin
                lo = rect_row(v, a0, a1, a2, a3, a4, a5, a6, a7);
                hi = rect_row(v, b0, b1, b2, b3, b4, b5, b6, b7);
                x0 = ln(0.03); x1 = ln(0.1);
            end else if (x < ln(0.3)) begin
                lo = rect_row(v, b0, b1, b2, b3, b4, b5, b6, b7);
                hi = rect_row(v, c0, c1, c2, c3, c4, c5, c6, c7);
                x0 = ln(0.1); x1 = ln(0.3);
            end else begin
                lo = rect_row(v, c0, c1, c2, c3, c4, c5, c6, c7);
                hi = rect_row(v, d0, d1, d2, d3, d4, d5, d6, d7);
                x0 = ln(0.3); x1 = ln(0.6);
            end
            // Under the smallest drop of the table the current falls in proportion to
            // the drop. Extrapolating the first segment instead ran away wherever the
            // comparator makes the current at 30 mV larger than at 100 mV (sf_cold).
            share = (x - x0) / (x1 - x0);
            if (share < 0.0)
                rectifier = exp(min(lo + (x - x0), 0.0));
            else
                rectifier = exp(min(lo + share * (hi - lo), 0.0));
        end
    endfunction

    analog begin
        CSTATE = 1e-9;
        vdd = max(V(VDD, VSS), 0.0);

        // rectifier: the higher AC pin feeds VDD, the lower is clamped at VSS
        vac = V(AC_P, AC_N);
        d = abs(vac) - V(VDD, VSS);
        irect = rectifier(vdd, d, rect_a0, rect_a1, rect_a2, rect_a3, rect_a4, rect_a5, rect_a6, rect_a7,
                          rect_b0, rect_b1, rect_b2, rect_b3, rect_b4, rect_b5, rect_b6, rect_b7,
                          rect_c0, rect_c1, rect_c2, rect_c3, rect_c4, rect_c5, rect_c6, rect_c7,
                          rect_d0, rect_d1, rect_d2, rect_d3, rect_d4, rect_d5, rect_d6, rect_d7);
        I(AC_P, VDD) <+ `STEP(vac, 1e-3) * irect;
        I(AC_N, VDD) <+ `STEP(-vac, 1e-3) * irect;
        I(VSS, AC_P) <+ 0.01 * 0.5 * (V(VSS, AC_P) + sqrt(V(VSS, AC_P) * V(VSS, AC_P) + 1e-6));
        I(VSS, AC_N) <+ 0.01 * 0.5 * (V(VSS, AC_N) + sqrt(V(VSS, AC_N) * V(VSS, AC_N) + 1e-6));

        // The transistors hold no state under about 0.2 V, so the latch and SHDN's
        // release fade there and a short deep dip cannot leave EN set.
        forget = `STEP(forget_v - vdd, forget_width) / forget_tau;

        // outputs of the latch; VGATE follows EN
        en_share = V(enable) * V(armed);
        gate = `STEP(en_share - 0.5, 0.05);

        // TRIM strap, high above half the supply
        trim = `STEP(V(TRIM, VSS) - 0.5 * vdd, 0.02);
        trip_level = trip_v + trim * (trim_trip_v - trip_v);
        lag_tau = trip_tau + trim * (trim_trip_tau - trip_tau);
        lag_slope = trip_slope + trim * (trim_trip_slope - trip_slope);

        // detector: TRIG_N falls above the trip while the sensing rail is on
        trip_target = `STEP(vdd - trip_level, trip_width) * (1.0 - gate);
        tau_trip = min(max(lag_tau * exp(-abs(vdd - trip_level) / lag_slope), 1e-9), 1e-3);
        I(trip) <+ CSTATE * (ddt(V(trip)) + (V(trip) - trip_target) / tau_trip);

        // shutdown: the threshold and lag follow the direction of the change
        share = `STEP(V(armed) - 0.5, 0.1);
        threshold = release_v + share * (vsd - release_v);
        release_target = `STEP(vdd - threshold, shutdown_width);
        tau_release = `STEP(release_target - V(armed), 0.02) * min(max(release_tau * exp(-abs(vdd - release_v) / release_slope), 1e-9), 1e-3)
                    + `STEP(V(armed) - release_target, 0.02) * depth_table(max(vsd - vdd, 0.0), vsd_d0, vsd_d1, vsd_d2,
                                                                           vsd_d3, vsd_d4, vsd_d5, vsd_d6, vsd_d7, vsd_d8) / ln(2.0);
        I(armed) <+ CSTATE * (ddt(V(armed)) + (V(armed) - release_target) / tau_release + forget * V(armed));

        // reset: TRIG_N low and VGATE low
        // A lag passes 50 % after tau ln 2, so each delay of the tables is divided by ln 2.
        tau_reset = delay_table(vdd, reset_d0, reset_d1, reset_d2, reset_d3, reset_d4,
                                reset_d5, reset_d6, reset_d7, reset_d8, reset_d9) / ln(2.0);
        I(reset) <+ CSTATE * (ddt(V(reset)) + (V(reset) - `STEP(V(trip) - 0.5, 0.05) * (1.0 - gate)) / tau_reset);

        // enable delay: the capacitor charges while reset is high and SHDN low, and
        // is emptied otherwise; DONE when it reaches 1
        start = `STEP(V(reset) - 0.5, 0.05) * `STEP(V(armed) - 0.5, 0.05);
        delay = delay_table(vdd, delay_d0, delay_d1, delay_d2, delay_d3, delay_d4,
                            delay_d5, delay_d6, delay_d7, delay_d8, delay_d9);
        I(ramp) <+ CSTATE * (ddt(V(ramp)) - start * (1.0 - `STEP(V(ramp) - 1.1, 0.02)) / delay
                             + (1.0 - start) * V(ramp) / (0.1 * delay));
        done = `STEP(V(ramp) - 1.0, 0.02);

        // EN latch: set by DONE with reset, cleared by SHDN, which wins; left
        // alone, it regenerates to the nearer rail
        set = done * `STEP(V(reset) - 0.5, 0.05);
        clear = 1.0 - `STEP(V(armed) - 0.5, 0.05);
        tau_enable = delay_table(vdd, enable_d0, enable_d1, enable_d2, enable_d3, enable_d4,
                                 enable_d5, enable_d6, enable_d7, enable_d8, enable_d9) / ln(2.0);
        I(enable) <+ CSTATE * (ddt(V(enable)) - (set * (1.0 - V(enable))
                               + (1.0 - set) * (1.0 - clear) * (`STEP(V(enable) - 0.5, 0.1) - V(enable))
                               - 10.0 * clear * V(enable)) / tau_enable + forget * V(enable));

        // outputs, driven from the supply; each switches as its state passes 50 %,
        // and SHDN holds both low
        I(RST, VSS) <+ (V(RST, VSS) - vdd * `STEP(V(reset) - 0.5, 0.02) * `STEP(V(armed) - 0.5, 0.02)) / rout;
        I(EN, VSS) <+ (V(EN, VSS) - vdd * `STEP(en_share - 0.5, 0.02)) / rout;

        // supply current: idle, and the detector's branch while the rail is on
        I(VDD, VSS) <+ idle_i * vdd / idle_vdd + (1.0 - gate) * sense_i * pow(vdd / 1.98, sense_power);
    end
endmodule
