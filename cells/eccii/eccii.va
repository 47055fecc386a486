// ECCII behavioural model (eq. 1 of the seed paper) for EVAS hand-over.
//   vx = vy through a series Rx (+ optional Lx);  iy = 0;
//   current into Z = sgn * k * (current into X), one pole at fp;
//   finite output resistance Rz from Z to the reference pin.
// Pins: y x z ref.  sgn = +1 ECCII+ (eccii_p), -1 ECCII- (eccii_n).
// Defaults are the transistor-level cell measured at tt (cells/eccii/README.md):
//   Rx = 89 ohm, Rz = 2.63 Mohm; iz/ix(f) fitted by evas.views.measure_cell_dynamics().
// Compile: openvaf eccii.va -o eccii.osdi   (make views writes build/va/eccii.osdi)
`include "constants.vams"
`include "disciplines.vams"

module eccii_va(y, x, z, ref);
    inout y, x, z, ref;
    electrical y, x, z, ref, xi;

    parameter real k   = 1.0    from (0:inf);
    parameter real sgn = 1.0    from [-1:1];
    parameter real rx  = 89.0   from (0:inf);
    parameter real rz  = 2.63e6 from (0:inf);
    // series inductance of X: the Y-X follower's finite loop gain makes Zx rise with f
    // (measured |Zx| = 133 / 505 / 1012 ohm at 1 / 5 / 10 MHz: Lx = 16 uH)
    parameter real lx  = 0.0    from [0:inf);
    parameter real fp  = 31.3e6 from (0:inf);
    // qp = 0: one pole at fp (eq. 1 with a single-pole gain);
    // qp > 0: a pole pair at fp with quality qp (what the cell measures: 31 MHz, 0.79)
    parameter real qp  = 0.0    from [0:inf);

    real ix, a1, a2;

    analog begin
        a2 = (qp > 0) ? 1.0 / pow(2 * `M_PI * fp, 2) : 0.0;
        a1 = (qp > 0) ? 1.0 / (2 * `M_PI * fp * qp) : 1.0 / (2 * `M_PI * fp);
        V(xi, ref) <+ V(y, ref);
        V(xi, x)   <+ rx * I(xi, x) + lx * ddt(I(xi, x));
        ix = -I(xi, x);                      // current into the X terminal
        I(z, ref)  <+ sgn * k * laplace_nd(ix, {1.0}, {1.0, a1, a2})
                      + V(z, ref) / rz;      // current into the Z terminal
    end
endmodule
