// ------------------------------------------------------------------------------
// bomvar: the macro's behavioural model at 24 GHz (Verilog-A, compiled with OpenVAF)
// ------------------------------------------------------------------------------
// Ports: rfin, 50 ohm single-ended; outp, outn, 100 ohm differential; code, the gain code as a
// voltage (0 = maximum gain, rounded, held to 0..5); fine, the fine setting as a voltage
// (rounded, held to 0..5). Valid at 24 GHz, into 100 ohm.
//
//   vs   = 2 V(rfin)                                  source EMF: rfin is matched, I = V / rin
//   u    = rapp3(r1 vs; vsat1, pw1, e1) / r1          input pair, referred back to the source
//   c    = h_k (cos(phi_k) u + sin(phi_k) / w0 du/dt) buffer input; h_k = |S21_k| / (sqrt(2) a2)
//   vod  = a2 rapp3(c; vsat2, pw2, e2) g_j            buffer output into 100 ohm, through the
//                                                     fine stage: g_j = 10^(fine_db_j / 20),
//                                                     its phase fine_deg_j added to phi_k (the
//                                                     stage is passive and after the clip)
//   I(outp,outn) = (V(outp,outn) - 2 vod) / rout      a Thevenin source behind rout
//   rapp3(x; v, p, e) = x (1 + e x^2) / (1 + (x / v)^(2 p))^(1 / (2 p))
//                                                     unit slope at 0, clips near +-v; e is a
//                                                     third-order term (the untailed pair
//                                                     expands before it clips)
//
// At 24 GHz, du/dt = j w0 u, so the small-signal S21 = sqrt(2) vod / vs
// = |S21_k| g_j e^(j (phi_k + fine_deg_j)): setting g = 6 k + j.
// The phase is built from a plain and a ddt term: OpenVAF compiles continuous-time Verilog-A
// only, so no delay. Every parameter is written by the model bench's fit (benches/model/
// model.py, python/bomvar_rf/model_fit.py) at the corner it runs; the defaults below are its
// tt fit (make model CORNER=tt) and only keep the model usable alone. Where each comes from:
//   s21_db_k, phase_deg_k  the cascade of block runs 1 (front.sp, per code: v(cp), v(cn)) and
//                          2 (buffer.sp: a_p, a_n), S21 = sqrt(2) (a_p v(cp) + a_n v(cn))
//   r1                     |v(inp,inn) - v(ep,en)| per source volt, block run 1 at code 0
//   vsat1, pw1, e1         fit of rapp3 to the input stage's DC sweep (stage.sp, code 0):
//                          i(cp) - i(cn) against v(inp,inn) - v(ep,en)
//   a2                     |a_p - a_n| / 2, the buffer's differential gain, block run 2
//   vsat2, pw2, e2         fit of rapp3 to the buffer's DC sweep (bufdc.sp): v(outp,outn)
//                          against v(cp,cn), output DC blocks shorted, into R = Re(Z_L),
//                          the load at the cell's outputs at 24 GHz (block run 2); the
//                          clip is an output current limit (a sink's whole current in the
//                          load), so vsat2 = (g0 vsat / R) / |y_t|, y_t the current into
//                          Z_L per volt of v(cp,cn) at 24 GHz; the fine stage's loss
//                          follows the clip (in a2 and g_j)
//   fine_db_j, fine_deg_j  block run 2 at fine j against fine 0, cascaded with the front at
//                          code 0: the fine stage's gain and phase (0 at fine 0)
`include "disciplines.vams"
`include "constants.vams"

module bomvar(rfin, outp, outn, code, fine);
    inout rfin, outp, outn;
    input code, fine;
    electrical rfin, outp, outn, code, fine;

    parameter real f0 = 24e9 from (0:inf);          // the model's one frequency
    parameter real rin = 50.0 from (0:inf);         // input port, single-ended
    parameter real rout = 100.0 from (0:inf);       // output port, differential
    parameter real s21_db_0 = 17.29;                // S21 at 24 GHz, code 0 (maximum gain)
    parameter real s21_db_1 = 14.25;
    parameter real s21_db_2 = 11.09;
    parameter real s21_db_3 = 8.14;
    parameter real s21_db_4 = 5.03;
    parameter real s21_db_5 = 2.11;
    parameter real phase_deg_0 = 100.83;            // S21's phase at 24 GHz, each code
    parameter real phase_deg_1 = 98.85;
    parameter real phase_deg_2 = 97.84;
    parameter real phase_deg_3 = 97.33;
    parameter real phase_deg_4 = 96.96;
    parameter real phase_deg_5 = 96.65;
    parameter real r1 = 0.4341 from (0:inf);        // input pair's drive per source volt
    parameter real vsat1 = 0.2702 from (0:inf);     // input pair's clip, V across the pair
    parameter real pw1 = 8 from (0:inf);            // its knee's sharpness
    parameter real e1 = 1.746;                      // its third-order term, 1/V^2
    parameter real a2 = 0.5646 from (0:inf);        // buffer's differential gain into 100 ohm
    parameter real vsat2 = 0.273 from (0:inf);      // buffer's clip, V at its input at 24 GHz
    parameter real pw2 = 2.595 from (0:inf);        // its knee's sharpness
    parameter real e2 = -0.09914;                   // its third-order term, 1/V^2
    parameter real fine_db_1 = -0.51;               // the fine stage at fine 1 to 5 against
    parameter real fine_db_2 = -1.02;               // fine 0, gain (dB) and phase (deg)
    parameter real fine_db_3 = -1.53;
    parameter real fine_db_4 = -2.03;
    parameter real fine_db_5 = -2.52;
    parameter real fine_deg_1 = 0.0;
    parameter real fine_deg_2 = 0.0;
    parameter real fine_deg_3 = 0.0;
    parameter real fine_deg_4 = 0.0;
    parameter real fine_deg_5 = 0.0;

    real k, j, g_db, ph, h, w0, vs, u, c, vod, gf_db, phf;

    analog function real rapp3;
        input x, v, p, e;
        real x, v, p, e;
        begin
            rapp3 = x * (1.0 + e * x * x) / pow(1.0 + pow(x * x / (v * v), p), 0.5 / p);
        end
    endfunction

    analog begin
        w0 = 2.0 * `M_PI * f0;
        k = floor(V(code) + 0.5);
        if (k < 0.5) begin
            g_db = s21_db_0; ph = phase_deg_0;
        end else if (k < 1.5) begin
            g_db = s21_db_1; ph = phase_deg_1;
        end else if (k < 2.5) begin
            g_db = s21_db_2; ph = phase_deg_2;
        end else if (k < 3.5) begin
            g_db = s21_db_3; ph = phase_deg_3;
        end else if (k < 4.5) begin
            g_db = s21_db_4; ph = phase_deg_4;
        end else begin
            g_db = s21_db_5; ph = phase_deg_5;
        end
        j = floor(V(fine) + 0.5);
        if (j < 0.5) begin
            gf_db = 0.0; phf = 0.0;
        end else if (j < 1.5) begin
            gf_db = fine_db_1; phf = fine_deg_1;
        end else if (j < 2.5) begin
            gf_db = fine_db_2; phf = fine_deg_2;
        end else if (j < 3.5) begin
            gf_db = fine_db_3; phf = fine_deg_3;
        end else if (j < 4.5) begin
            gf_db = fine_db_4; phf = fine_deg_4;
        end else begin
            gf_db = fine_db_5; phf = fine_deg_5;
        end
        h = pow(10.0, g_db / 20.0) / (sqrt(2.0) * a2);
        ph = (ph + phf) * `M_PI / 180.0;

        vs = 2.0 * V(rfin);
        I(rfin) <+ V(rfin) / rin;
        u = rapp3(r1 * vs, vsat1, pw1, e1) / r1;
        c = h * (cos(ph) * u + sin(ph) / w0 * ddt(u));
        vod = a2 * rapp3(c, vsat2, pw2, e2) * pow(10.0, gf_db / 20.0);
        I(outp, outn) <+ (V(outp, outn) - 2.0 * vod) / rout;
    end
endmodule
