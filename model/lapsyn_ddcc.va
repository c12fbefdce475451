// lapsyn_ddcc: behavioural model of lapsyn's MDO-DDCC (blocks 2 and 3 of lapsyn_core), after
// "Lossy/Lossless Floating/Grounded Inductance Simulation Using One DDCC", section 2: currents
// into terminals, voltages against ref (the signal ground, vmid):
//   Vx   = beta1 Vy1 - beta2 Vy2 + beta3 Vy3, through one pole fc
//   Iz+  = +alpha1 Ix          (the 0.5 copy)
//   Iz-  = -alpha2 Ix          (the unity copy, through its mirrors' pole fp)
// with the departures that set the synthetic inductor's loss (the loss table of the plan):
// the X devices' own conductance 1/rox and the capacitance at x, whose currents the copies
// carry as if they were R1's (design-review finding DR1); the Z outputs' resistance and
// capacitance; the input capacitances. Large signal: each
// differential pair passes its input through vs tanh(v / vs), the X stage's drive saturates
// at +-ixmax. Continuous-time constructs only (OpenVAF).
//
// Power-down: the block's enable pd_n (pd_core_n in the filter) against half its supply,
//   e = (1 + tanh((V(pd_n, vss) - V(vdd, vss) / 2) / wen)) / 2,
// multiplies the pairs' outputs and the X stage's drive, so that e = 0 leaves x, Z+ and Z-
// without drive (x returns to ref through R1; Z+ and Z- keep only rzp, rzn, czp, czn), and
// discharges the integrator to ref. The model takes no supply current: vdd and vss set the
// enable's threshold only. Enabled (pd_n at vdd, 45 widths over the threshold at 1.8 V) e is
// 1 to the last bit, so the enable changes no figure of an enabled run.
//
// The loop: the two pairs sum into an integrator (node vo, unity-gain frequency fc, DC gain
// a0); vo drives x through the X stage, a transconductance 1/rx toward vo, whose copies drive
// Z+ and Z-. Small signal, with rx much below the load: Vx = (d1 + beta3 Vy3) / (1 + s/(2 pi fc)).
`include "disciplines.vams"
`include "constants.vams"

module lapsyn_ddcc(y1, y2, y3, x, zp, zn, ref, pd_n, vdd, vss);
    inout y1, y2, y3, x, zp, zn, ref;
    input pd_n, vdd, vss;
    electrical y1, y2, y3, x, zp, zn, ref, pd_n, vdd, vss;
    electrical vo, izn;

    parameter real beta1  = 1.0     from (0:inf);   // Y1 gain to X
    parameter real beta2  = 1.0     from (0:inf);   // Y2 gain to X (inverting)
    parameter real beta3  = 1.0     from (0:inf);   // Y3 gain to X
    parameter real vos    = 0.0;                    // X offset, referred to x (V)
    parameter real fc     = 10e6    from (0:inf);   // X loop's closed-loop pole (Hz)
    parameter real a0     = 1e4     from (1:inf);   // the loop's DC gain
    parameter real vs     = 0.1     from (0:inf);   // the pairs' tanh scale (V)
    parameter real rx     = 1e3     from (0:inf);   // X stage: 1 / transconductance (ohm)
    parameter real ixmax  = 20e-6   from (0:inf);   // X stage: largest drive (A)
    parameter real rox    = 1e8     from (0:inf);   // X devices' own resistance (ohm)
    parameter real cx     = 0.0     from [0:inf);   // capacitance at x (F)
    parameter real alpha1 = 0.5     from (0:inf);   // Z+ copy
    parameter real alpha2 = 1.0     from (0:inf);   // Z- copy
    parameter real fp     = 50e6    from (0:inf);   // Z- mirrors' pole (Hz)
    parameter real rzp    = 1e9     from (0:inf);   // Z+ output resistance (ohm)
    parameter real rzn    = 1e9     from (0:inf);   // Z- output resistance (ohm)
    parameter real czp    = 0.0     from [0:inf);   // Z+ output capacitance (F)
    parameter real czn    = 0.0     from [0:inf);   // Z- output capacitance (F)
    parameter real cy1    = 0.0     from [0:inf);   // input capacitances (F)
    parameter real cy2    = 0.0     from [0:inf);
    parameter real cy3    = 0.0     from [0:inf);
    parameter real wen    = 0.02    from (0:inf);   // the enable's transition width (V)
    parameter real goff   = 1.0     from (0:inf);   // integrator's discharge when off (S)

    real e, d1, d2, p1, p2, ixd;

    analog begin
        // the enable: 0 powered down, 1 on, smooth across half the supply
        e = 0.5 * (1.0 + tanh((V(pd_n, vss) - 0.5 * V(vdd, vss)) / wen));

        // the pairs: pair 1 takes Y1 against Y2, pair 2 takes Y3 against X
        d1 = beta1 * V(y1, ref) - beta2 * V(y2, ref);
        d2 = beta3 * V(y3, ref) - V(x, ref) + vos;

        // each pair's output, vs tanh(d / vs), none when powered down
        p1 = e * vs * tanh(d1 / vs);
        p2 = e * vs * tanh(d2 / vs);

        // integrator: (1 / (2 pi fc)) dVo/dt + Vo / a0 = p1 + p2. One contribution a pair:
        // the OpenVAF on this machine dropped pair 1's small-signal term when both sat in one expression
        // (DC right, AC without it); doc/failures.md has the case.
        I(vo, ref) <+ ddt(V(vo, ref)) / (`M_TWO_PI * fc) + V(vo, ref) / a0;
        I(vo, ref) <+ -p1;
        I(vo, ref) <+ -p2;
        // powered down, the integrator's node returns to ref (1 - e is 0 when enabled)
        I(vo, ref) <+ (1.0 - e) * goff * V(vo, ref);

        // X stage: drive into the X terminal (negative when it sources), saturating at ixmax,
        // none when powered down. The devices' own conductance and the capacitance at x draw
        // on the drive too, so the copies carry their currents as if they were R1's (DR1)
        ixd = -e * ixmax * tanh((V(vo, ref) - V(x, ref)) / (rx * ixmax));
        I(x, ref) <+ ixd + V(x, ref) / rox + cx * ddt(V(x, ref));

        // Z+: the 0.5 copy of the drive; Z-: the unity copy through the mirrors' pole
        I(zp, ref) <+ alpha1 * ixd + V(zp, ref) / rzp + czp * ddt(V(zp, ref));
        I(izn, ref) <+ V(izn, ref) - ixd + ddt(V(izn, ref)) / (`M_TWO_PI * fp);
        I(zn, ref) <+ -alpha2 * V(izn, ref) + V(zn, ref) / rzn + czn * ddt(V(zn, ref));

        // inputs
        I(y1, ref) <+ cy1 * ddt(V(y1, ref));
        I(y2, ref) <+ cy2 * ddt(V(y2, ref));
        I(y3, ref) <+ cy3 * ddt(V(y3, ref));
    end
endmodule
