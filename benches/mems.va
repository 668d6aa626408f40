// Triaxial accelerometer transducer: three mass-spring-damper axes on one common
// proof-mass electrode, each with a differential pair of parallel-plate sense and
// actuation capacitors. Acceleration inputs in g, displacement outputs in nm.
// A displacement toward plate 1 is positive.

`include "constants.vams"
`include "disciplines.vams"

module mems(mass, xp1, xp2, yp1, yp2, zp1, zp2, ax, ay, az, dx, dy, dz);
    inout mass, xp1, xp2, yp1, yp2, zp1, zp2;
    input ax, ay, az;
    output dx, dy, dz;
    electrical mass, xp1, xp2, yp1, yp2, zp1, zp2, ax, ay, az, dx, dy, dz;

    // state nodes: displacement in nm, velocity in nm/us
    electrical xpos, xvel, ypos, yvel, zpos, zvel;

    parameter real k = 3.5 from (0:inf);          // N/m
    parameter real f0 = 4010 from (0:inf);        // Hz
    parameter real q = 2000 from (0:inf);
    parameter real area = 0.095e-6 from (0:inf);  // m2, sense area per side
    parameter real gap = 1.7e-6 from (0:inf);     // m, per side
    parameter real gravity = 9.80665;

    real mass_kg, damping, eps_area;
    real x1, x2, x3, c11, c12, c21, c22, c31, c32, f1, f2, f3;

    analog begin
        mass_kg = k / pow(2 * `M_PI * f0, 2);
        damping = mass_kg * 2 * `M_PI * f0 / q;
        eps_area = `P_EPS0 * area;

        x1 = V(xpos) * 1e-9;
        x2 = V(ypos) * 1e-9;
        x3 = V(zpos) * 1e-9;

        // plate capacitances
        c11 = eps_area / (gap - x1);
        c12 = eps_area / (gap + x1);
        c21 = eps_area / (gap - x2);
        c22 = eps_area / (gap + x2);
        c31 = eps_area / (gap - x3);
        c32 = eps_area / (gap + x3);

        I(xp1, mass) <+ ddt(c11 * V(xp1, mass));
        I(xp2, mass) <+ ddt(c12 * V(xp2, mass));
        I(yp1, mass) <+ ddt(c21 * V(yp1, mass));
        I(yp2, mass) <+ ddt(c22 * V(yp2, mass));
        I(zp1, mass) <+ ddt(c31 * V(zp1, mass));
        I(zp2, mass) <+ ddt(c32 * V(zp2, mass));

        // electrostatic forces, toward plate 1 positive
        f1 = 0.5 * eps_area * (pow(V(xp1, mass) / (gap - x1), 2) - pow(V(xp2, mass) / (gap + x1), 2));
        f2 = 0.5 * eps_area * (pow(V(yp1, mass) / (gap - x2), 2) - pow(V(yp2, mass) / (gap + x2), 2));
        f3 = 0.5 * eps_area * (pow(V(zp1, mass) / (gap - x3), 2) - pow(V(zp2, mass) / (gap + x3), 2));

        // kinematics: d(x in nm)/dt = 1e3 * (v in nm/us) * 1e3
        I(xpos) <+ 1e-9 * ddt(V(xpos)) - 1e-3 * V(xvel);
        I(ypos) <+ 1e-9 * ddt(V(ypos)) - 1e-3 * V(yvel);
        I(zpos) <+ 1e-9 * ddt(V(zpos)) - 1e-3 * V(zvel);

        // m a + b v + k x = m g a_in + f, scaled by 1e6 to keep the residuals near unity
        I(xvel) <+ 1e6 * (mass_kg * 1e-3 * ddt(V(xvel)) + damping * 1e-3 * V(xvel) + k * x1
                          - mass_kg * gravity * V(ax) - f1);
        I(yvel) <+ 1e6 * (mass_kg * 1e-3 * ddt(V(yvel)) + damping * 1e-3 * V(yvel) + k * x2
                          - mass_kg * gravity * V(ay) - f2);
        I(zvel) <+ 1e6 * (mass_kg * 1e-3 * ddt(V(zvel)) + damping * 1e-3 * V(zvel) + k * x3
                          - mass_kg * gravity * V(az) - f3);

        V(dx) <+ V(xpos);
        V(dy) <+ V(ypos);
        V(dz) <+ V(zpos);
    end
endmodule
