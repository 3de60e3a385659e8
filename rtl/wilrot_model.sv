// Wilrot real-number model
`timescale 1ns / 1ps
`default_nettype none

module wilrot_model #(
    parameter real VOS_DEFAULT = 0.0,   // OTA offset at code 15.5 besides the port vos, V
    // units, bottom plate to VG, F
    parameter real C0 = 1.0e-12,
    parameter real C1 = 1.0e-12,
    parameter real C2 = 1.0e-12,
    parameter real C3 = 1.0e-12,
    parameter real C4 = 1.0e-12,
    parameter real C5 = 1.0e-12,
    parameter real C6 = 1.0e-12,
    parameter real C7 = 1.0e-12,
    parameter real CP = 0.5e-12,        // VG to ground: OTA input, reset cell, wiring
    parameter real COV = 0.0,           // OUT to VG outside the units
    // OTA
    parameter real A0 = 1.0e5,          // DC gain at OUT = VREF
    parameter real A0_M20 = 1.0e5,      // at OUT = VREF - 0.2 V, and so on
    parameter real A0_M10 = 1.0e5,
    parameter real A0_M05 = 1.0e5,
    parameter real A0_P05 = 1.0e5,
    parameter real A0_P10 = 1.0e5,
    parameter real A0_P20 = 1.0e5,
    parameter real GBW = 8.0e6,         // Hz, into the amplify load
    parameter real VDD = 1.8,           // OUT clips at the rails
    // trim and comparator
    parameter real STEP = 0.6e-3,       // V a code
    parameter real VCMP = 0.0,          // comparator offset, V
    // switches
    parameter real QINJ = 0.0,          // C left on VG a cycle: RST opening, gate lines
    parameter real T_BREAK = 230e-9,    // CLK fall to the input units closing on VINN
    // noise, rms a sample (0: none)
    parameter real SIG_VG = 0.0,        // on VG0, frozen at RST opening, V
    parameter real SIG_OUT = 0.0,       // on OUT at the sampling instant, V
    parameter integer SEED = 1
) (
    input  wire       clk,
    input  wire [7:0] ptr,
    input  wire [1:0] mode,
    input  wire       tph,
    input  wire [4:0] trim,
    input  real       vinp, vinn, vref,
    input  real       vos,
    output real       out,
    output logic      q,
    output logic      valid
);
    localparam logic [1:0] OFF = 2'b00, TRIM = 2'b01, RUN = 2'b10;
    localparam real PI = 3.14159265358979;

    real c [0:7];
    initial begin
        c[0] = C0; c[1] = C1; c[2] = C2; c[3] = C3;
        c[4] = C4; c[5] = C5; c[6] = C6; c[7] = C7;
    end

    // 1/A(u), u = OUT - VREF: linear between the seven gains, held beyond them
    real ug [0:6];
    real ia [0:6];
    initial begin
        ug[0] = -0.2;  ug[1] = -0.1;  ug[2] = -0.05; ug[3] = 0.0;
        ug[4] = 0.05;  ug[5] = 0.1;   ug[6] = 0.2;
        ia[0] = 1.0 / A0_M20; ia[1] = 1.0 / A0_M10; ia[2] = 1.0 / A0_M05; ia[3] = 1.0 / A0;
        ia[4] = 1.0 / A0_P05; ia[5] = 1.0 / A0_P10; ia[6] = 1.0 / A0_P20;
    end

    function automatic real inv_a(input real u);
        if (u <= ug[0]) return ia[0];
        if (u >= ug[6]) return ia[6];
        for (int k = 0; k < 6; k++)
            if (u <= ug[k + 1])
                return ia[k] + (ia[k + 1] - ia[k]) * (u - ug[k]) / (ug[k + 1] - ug[k]);
        return ia[6];
    endfunction

    // OTA input error for an output u: integral of du / A(u) from OUT = VREF (trapezoids, exact)
    function automatic real ota_err(input real u);
        real lo, hi, a, b, sum;
        sum = 0.0;
        lo = u < 0.0 ? u : 0.0;
        hi = u < 0.0 ? 0.0 : u;
        a = lo;
        for (int k = 0; k <= 7; k++) begin
            b = k < 7 ? ug[k] : hi;
            if (b > hi) b = hi;
            if (b > a) begin
                sum += (inv_a(a) + inv_a(b)) / 2.0 * (b - a);
                a = b;
            end
        end
        return u < 0.0 ? -sum : sum;
    endfunction

    function automatic real clip(input real v);
        clip = v < 0.0 ? 0.0 : (v > VDD ? VDD : v);
    endfunction

    // standard normal (Box-Muller)
    integer seed = SEED;
    function automatic real gauss();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        gauss = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // state of the cycle
    logic [1:0] cyc_mode = OFF;         // mode of the cycle, read at its CLK fall
    integer     fb = 0;                 // feedback unit
    real vos_eff, vc;                   // offset after trim; OTA balance point VREF + vos_eff
    real vg0, out_ota, out_init, out_fin, beta, tau2;
    real t_rise = 0.0, t_fall = 0.0, t_int0 = 0.0;
    real settle_err = 0.0;              // |OUT - final| / |step| at the last sample

    initial begin
        out = 0.0; q = 1'b0; valid = 1'b0; out_ota = 0.0;
    end

    function automatic integer onehot(input logic [7:0] p);
        onehot = -1;
        for (int k = 0; k < 8; k++)
            if (p == (8'd1 << k)) onehot = k;
    endfunction

    // phi2 charge balance on VG, unit j feeding back:
    //   Ct VG2 - Cf OUT2 = (S + CP) VG0 - S (VINP - VINN) + QINJ,  VG2 = vc - ota_err(OUT2 - VREF) + ota_err(vos_eff)
    // solved for OUT2 by Newton
    task automatic phi2_final(input integer j, output real o, output real b);
        real s, cf, ct, r, f, df, vg2;
        s = 0.0;
        for (int k = 0; k < 8; k++) if (k != j) s += c[k];
        cf = c[j] + COV;
        ct = s + cf + CP;
        r = (s + CP) * vg0 - s * (vinp - vinn) + QINJ;
        o = vc + (s * (vinp - vinn) - QINJ) / cf;
        for (int it = 0; it < 8; it++) begin
            vg2 = vc - ota_err(o - vref) + ota_err(vos_eff);
            f = ct * vg2 - cf * o - r;
            df = -ct * inv_a(o - vref) - cf;
            o = o - f / df;
        end
        b = cf / ct;
    endtask

    always @(negedge clk) begin
        t_fall = $realtime * 1e-9;
        cyc_mode = mode;
        vos_eff = vos + VOS_DEFAULT - (trim - 15.5) * STEP;
        vc = vref + vos_eff;
        case (mode)
            RUN: begin
                fb = onehot(ptr);
                if (fb < 0) begin
                    $display("wilrot_model: %0.3f us: PTR %b is not one-hot", $realtime / 1000.0, ptr);
                    cyc_mode = OFF;
                end else begin
                    // phi1: reset loop (beta 1) settles OUT = VG towards vc; RST opening freezes VG0
                    vg0 = vc + (out_ota - vc) * $exp(-(t_fall - t_rise) * 2.0 * PI * GBW);
                    if (SIG_VG > 0.0) vg0 = vg0 + SIG_VG * gauss();
                    out_init = vg0;
                    phi2_final(fb, out_fin, beta);
                    tau2 = 1.0 / (2.0 * PI * GBW * beta);
                    valid <= 1'b1;
                end
            end
            TRIM: begin
                // phi1 reset on the old code: OUT = VG = vc; RST opens, the code moves, TRM takes VG
                // to VREF, and the open-loop integration of phi2 runs on the new code
                out_ota = vc;
                t_int0 = t_fall;
            end
            default: ;
        endcase
    end

    // VALID: high in phi2 of RUN, falls at the sampling instant
    always @(posedge clk) begin
        t_rise = $realtime * 1e-9;
        valid <= 1'b0;
        if (cyc_mode == TRIM && mode == TRIM) begin
            // phi2 of TRIM: open loop from OUT = VREF + old offset; in a TPH = 1 cycle the comparator
            // decides at this rise and holds Q until the next decision
            vos_eff = vos + VOS_DEFAULT - (trim - 15.5) * STEP;
            out_ota = clip(out_ota + A0 * vos_eff * (1.0 - $exp(-(t_rise - t_int0) * 2.0 * PI * GBW / A0)));
            if (tph) q <= (out_ota - vref) > VCMP;
        end
        if (cyc_mode == RUN && mode == RUN) begin
            // phi2: single pole with the amplify load's feedback factor, from the break's end
            settle_err = $exp(-(t_rise - t_fall - T_BREAK) / tau2);
            out_ota = out_fin + (out_init - out_fin) * settle_err;
            if (SIG_OUT > 0.0) out_ota = out_ota + SIG_OUT * gauss();
            out_ota = clip(out_ota);
            out = out_ota;
        end else begin
            out = out_ota;
        end
    end

    // OFF opens every switch at once
    always @(mode) if (mode == OFF) begin
        valid <= 1'b0;
        cyc_mode = OFF;
    end
endmodule

`default_nettype wire
