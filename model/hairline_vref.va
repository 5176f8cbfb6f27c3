// -----------------------------------------------------------------------------
// hairline_vref.va : behavioural model of the reference IP
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module hairline_vref(VDD, VSS, VREF, PG);
    inout VDD, VSS, VREF, PG;
    electrical VDD, VSS, VREF, PG;

    // start-up state, brown-out state, supply-rejection sections
    electrical run, ready, bod;
    electrical pole1a, pole1b, pole2a, pole2b;

    // ---- Core ----------------------------------------------------------------
    parameter real tnom      = 27.0;
    parameter real vnom      = 1.2;
    parameter real vtd0      = 0.3;
    parameter real vtd_slope = 0.0;
    parameter real nlnk      = 2.0;
    parameter real bow2      = 0.0;
    parameter real bow3      = 0.0;
    parameter real line      = 0.0;

    // ---- Buffer --------------------------------------------------------------
    parameter real off0      = 0.0;
    parameter real off1      = 0.0;
    parameter real off2      = 0.0;
    parameter real off3      = 0.0;
    parameter real gm        = 1e-6  from (0:inf);
    parameter real islew     = 100e-9 from (0:inf);

    // ---- Supply rejection ----------------------------------------------------
    parameter real cload     = 5e-12 from [0:inf);
    parameter real psr_dc    = 0.0;
    parameter real psr_fp1   = 1e12  from (0:inf);
    parameter real psr_qp1   = 0.5   from (0:inf);
    parameter real psr_fp2   = 1e12  from (0:inf);
    parameter real psr_qp2   = 0.5   from (0:inf);
    parameter real psr_fz1   = 1e12;
    parameter real psr_qz1   = 0.5;
    parameter real psr_fz2   = 1e12;
    parameter real psr_qz2   = 0.5;

    // ---- Start-up ------------------------------------------------------------
    parameter real vdd_start = 0.5;
    parameter real vdd_run   = 0.7;
    parameter real t_start   = 1e-4  from (0:inf);
    parameter real t_release = 1e-4  from (0:inf);
    parameter real t_reset   = 1e-6  from (0:inf);
    parameter real v_smooth  = 10e-3 from (0:inf);

    // ---- Brown-out detector --------------------------------------------------
    parameter real k_rise    = 0.376 from (0:1);
    parameter real k_fall    = 0.389 from (0:1);
    parameter real t_bod     = 1e-6  from (0:inf);
    parameter real v_bod     = 10e-6 from (0:inf);
    parameter real r_pg      = 10e3  from (0:inf);

    real vdd, dtemp, ut, vtd, vlog, vbow, vline, vrefc, offset, target;
    real supply_up, supply_valid, headroom, released, settle, hold, ratio, drive;
    real wp1, wp2, wz1, wz2, sz1, sz2, ripple_in, ripple;
    real mid, high_out;

    analog begin
        vdd   = V(VDD, VSS);
        dtemp = $temperature - `P_CELSIUS0 - tnom;
        ut    = $vt;

        // ---- Core output ------------------------------------------------------
        vtd    = vtd0 - vtd_slope * dtemp;
        vlog   = nlnk * ut;
        vbow   = bow2 * dtemp * dtemp + bow3 * dtemp * dtemp * dtemp;
        vline  = line * (vdd - vnom);
        vrefc  = vtd + vlog + vbow + vline;

        // ---- Buffer offset ----------------------------------------------------
        offset = off0 + off1 * dtemp + off2 * dtemp * dtemp + off3 * dtemp * dtemp * dtemp;

        // ---- Start-up release -------------------------------------------------
        // Once the supply passes vdd_start, where the core starts to run, the
        // core state reaches 1 % of its end at t_start and the start-up state
        // at t_release. Both collapse within t_reset below vdd_start. VREF
        // is valid from vdd_run up.
        supply_up    = 0.5 * (1.0 + tanh((vdd - vdd_start) / v_smooth));
        supply_valid = 0.5 * (1.0 + tanh((vdd - vdd_run) / v_smooth));
        settle    = t_start / ln(100.0);
        hold      = t_release / ln(100.0);
        I(run)   <+ V(run) * (supply_up / settle + (1.0 - supply_up) / t_reset)
                    - supply_up / settle + ddt(V(run));
        I(ready) <+ V(ready) * (supply_up / hold + (1.0 - supply_up) / t_reset)
                    - supply_up / hold + ddt(V(ready));
        // Like the start-up's own conditions, the release also waits for the
        // core, so that PG never rises on a reference short of its value.
        released  = 0.25 * (1.0 + tanh((V(ready) - 0.99) / 2e-3))
                          * (1.0 + tanh((V(run) - 0.99) / 2e-3)) * supply_valid;
        // Below vdd_run the chain runs out of headroom: VREF is at half its
        // value at vdd_start and within 1 % from vdd_run, as in the supply
        // sweep of the blocks (atanh(0.98) = 2.298).
        headroom  = 0.5 * (1.0 + tanh(2.298 * (vdd - vdd_start) / (vdd_run - vdd_start)));
        target    = V(run) * headroom * (vrefc - vline + offset);

        // ---- Supply rejection -------------------------------------------------
        // H(s) = psr_dc * N1(s) N2(s) / (D1(s) D2(s)), each section of unit
        // gain at DC. The line term stands in for H(0), and both reach VREF
        // past the output pole, so that a ripple sees H(s) alone.
        wp1 = `M_TWO_PI * psr_fp1;
        wp2 = `M_TWO_PI * psr_fp2;
        wz1 = `M_TWO_PI * abs(psr_fz1);
        wz2 = `M_TWO_PI * abs(psr_fz2);
        sz1 = psr_fz1 < 0 ? -1.0 : 1.0;
        sz2 = psr_fz2 < 0 ? -1.0 : 1.0;
        ripple_in = vdd - vnom;

        I(pole1a) <+ V(pole1a) + V(pole1b) / psr_qp1 + ddt(V(pole1b)) / wp1 - ripple_in;
        I(pole1b) <+ V(pole1b) - ddt(V(pole1a)) / wp1;
        mid = V(pole1a) + wp1 / (wz1 * psr_qz1) * V(pole1b) + sz1 * wp1 / (wz1 * wz1) * ddt(V(pole1b));

        I(pole2a) <+ V(pole2a) + V(pole2b) / psr_qp2 + ddt(V(pole2b)) / wp2 - mid;
        I(pole2b) <+ V(pole2b) - ddt(V(pole2a)) / wp2;
        ripple = V(run) * vline + psr_dc * (V(pole2a) + wp2 / (wz2 * psr_qz2) * V(pole2b)
                 + sz2 * wp2 / (wz2 * wz2) * ddt(V(pole2b)) - ripple_in);

        // ---- Output stage -----------------------------------------------------
        // A follower of transconductance gm and slew current islew into the
        // external load. The ripple also drives the current that puts it on
        // a load of cload, so the output pole is not applied to it.
        drive = gm * (target + ripple - V(VREF, VSS));
        I(VREF, VSS) <+ -islew * tanh(drive / islew) - cload * ddt(ripple);

        // ---- Brown-out detector -----------------------------------------------
        // Regenerative state: the ladder ratio moves from k_rise to k_fall as
        // the state goes high, so it holds either value inside the band.
        ratio = k_rise + (k_fall - k_rise) * V(bod);
        I(bod) <+ V(bod) - 0.5 * (1.0 + tanh((vdd * ratio - V(VREF, VSS)) / v_bod)) + t_bod * ddt(V(bod));

        // ---- Power-good -------------------------------------------------------
        high_out = V(bod) * released;
        I(PG, VSS) <+ (V(PG, VSS) - vdd * high_out) / r_pg;
    end
endmodule
