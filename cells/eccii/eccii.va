// ECCII behavioural model (eq. 1 of the seed paper) for EVAS hand-over.
//   vx = vy through a series Rx;  iy = 0;
//   current into Z = sgn * k * (current into X), one pole at fp;
//   finite output resistance Rz from Z to the reference pin.
// Pins: y x z ref.  sgn = +1 ECCII+ (eccii_p), -1 ECCII- (eccii_n).
// Defaults are the transistor-level cell measured at tt (cells/eccii/README.md):
//   Rx = 89 ohm, Rz = 2.63 Mohm, bandwidth ~ 43 MHz at k = 1.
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
    parameter real fp  = 43e6   from (0:inf);

    real ix;

    analog begin
        V(xi, ref) <+ V(y, ref);
        I(xi, x)   <+ V(xi, x) / rx;
        ix = -V(xi, x) / rx;                 // current into the X terminal
        I(z, ref)  <+ sgn * k * laplace_nd(ix, {1.0}, {1.0, 1.0 / (2 * `M_PI * fp)})
                      + V(z, ref) / rz;      // current into the Z terminal
    end
endmodule
