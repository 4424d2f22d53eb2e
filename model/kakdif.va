// ---------------------------------------------------------------------------
// kakdif.va   Behavioural model of the kakdif channel
// ---------------------------------------------------------------------------

`include "disciplines.vams"

// Smooth minimum of two positive currents
`define SMOOTH_MIN(a, b, k) ((a) * (b) / pow(pow(a, k) + pow(b, k), 1.0 / (k)))

module kakdif(VDD, VSS, A, EVT, G);
    inout VDD, VSS, A, EVT, G;
    electrical VDD, VSS, A, EVT, G;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    // node capacitances
    (* units = "F" *)   parameter real c0        = 0.2e-12  from (0:1e-9);
    (* units = "F" *)   parameter real cff       = 1.0e-12  from [0:1e-9);
    (* units = "F" *)   parameter real cloop     = 5.0e-12  from (0:1e-9);

    // mirror n1, n3, n2 and the floor source
    (* units = "A" *)   parameter real i0        = 1.5e-9   from (0:1e-6);
    (* units = "V" *)   parameter real vg0       = 0.5      from (0:2);
    (* units = "V" *)   parameter real slope     = 0.09     from (0.01:1);
    (* units = "A" *)   parameter real ifloor    = 0.5e-9   from [0:1e-6);

    // Ibias into G and the transconductor p1
    (* units = "A" *)   parameter real ibias     = 60e-12   from (0:1e-6);
    (* units = "A" *)   parameter real p1_is     = 1e-12    from (0:1e-3);
    (* units = "V" *)   parameter real p1_slope  = 0.04     from (0.005:1);

    // p1's drain shares and their sinks
    (* units = "" *)    parameter real share_d1  = 0.4      from [0:1];
    (* units = "" *)    parameter real share_sp  = 0.4      from (0:1];
    (* units = "" *)    parameter real share_sn  = 0.2      from (0:1];
    (* units = "A" *)   parameter real ilim      = 60e-12   from (0:1e-6);
    (* units = "A" *)   parameter real sink_sp   = 16e-12   from (0:1e-6);
    (* units = "A" *)   parameter real sink_sn   = 36e-12   from (0:1e-6);

    // share currents at which each detector trips
    (* units = "A" *)   parameter real trip_sp   = 12e-12   from (0:1e-6);
    (* units = "A" *)   parameter real trip_sn   = 30e-12   from (0:1e-6);

    // shaping of the limits, the detectors and EVT
    (* units = "V" *)   parameter real vknee     = 0.05     from (0:1);
    (* units = "" *)    parameter real sharpness = 4        from [1:50];
    (* units = "" *)    parameter real detect    = 20       from [1:200];
    (* units = "S" *)   parameter real gon       = 1e-4     from (0:1);

    real headroom_ib, headroom_fl, headroom_n2, headroom_p1;
    real mirror, floor_current, source, drive;
    real id1, isp, isn, transconductor;
    real log_sp, log_sn, event_p, event_n, event_any;

    analog begin

        // -------------------------------------------------------------------
        // Sources and their headroom
        // -------------------------------------------------------------------

        headroom_ib = 1 - limexp(-V(VDD, G) / vknee);
        headroom_fl = 1 - limexp(-V(VDD, A) / vknee);
        headroom_n2 = 1 - limexp(-V(A, VSS) / vknee);
        headroom_p1 = 1 - limexp(-V(G, VSS) / vknee);

        mirror        = i0 * limexp((V(G, VSS) - vg0) / slope);
        floor_current = ifloor * headroom_fl;
        source        = ibias * headroom_ib;

        // -------------------------------------------------------------------
        // Transconductor p1 and its drain shares
        // -------------------------------------------------------------------

        // 1e-30 A keeps pow() off a zero share while G is at 0 V
        drive = p1_is * limexp(V(G, A) / p1_slope) * headroom_p1;
        id1 = `SMOOTH_MIN(share_d1 * drive + 1e-30, ilim, sharpness);
        isp = `SMOOTH_MIN(share_sp * drive + 1e-30, sink_sp, sharpness);
        isn = `SMOOTH_MIN(share_sn * drive + 1e-30, sink_sn, sharpness);
        transconductor = id1 + isp + isn;

        // -------------------------------------------------------------------
        // Detectors on the sense shares
        // -------------------------------------------------------------------

        // SP falls when its share drops under its trip, SN rises over its own
        log_sp = ln(share_sp * p1_is / trip_sp) + V(G, A) / p1_slope;
        log_sn = ln(share_sn * p1_is / trip_sn) + V(G, A) / p1_slope;
        event_p = 1 / (1 + limexp(detect * log_sp));
        event_n = 1 / (1 + limexp(-detect * log_sn));
        event_any = 1 - (1 - event_p) * (1 - event_n);

        // -------------------------------------------------------------------
        // Branches
        // -------------------------------------------------------------------

        // node A
        I(VDD, A) <+ floor_current;
        I(A, VSS) <+ mirror * headroom_n2;
        I(A, VSS) <+ c0 * ddt(V(A, VSS));
        I(A, G)   <+ cff * ddt(V(A, G));

        // node G
        I(VDD, G) <+ source;
        I(G, VSS) <+ transconductor;
        I(G, VSS) <+ cloop * ddt(V(G, VSS));

        // n1 and n3 carry the mirror current from the supply
        I(VDD, VSS) <+ mirror;

        // open-drain EVT
        I(EVT, VSS) <+ gon * event_any * V(EVT, VSS);
    end
endmodule
