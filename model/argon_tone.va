// argon_tone: the CCCII+ bandpass about its operating point, continuous time

`include "constants.vams"
`include "disciplines.vams"

module argon_tone_model(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical y, x, y_follow, z_current, buffered;
    branch (y, vss) r1_path;
    branch (x, vss) x_port;

    // passives
    parameter real c1 = 30e-12 from (0:inf);
    parameter real c2 = 30e-12 from (0:inf);
    parameter real r1 = 6.5e3 from (0:inf);

    // VREF output, r_vref + s l_vref, in series with R1
    parameter real r_vref = 0.0 from [0:inf);
    parameter real l_vref = 0.0;

    // top level's wire loads on Y and X
    parameter real c_wire_y = 0.0 from [0:inf);
    parameter real c_wire_x = 0.0 from [0:inf);

    // DAC law: fixed units plus the binary bits that code sets
    parameter integer code = 32 from [0:63];
    parameter real i_fixed = 1.06e-6 from (0:inf);
    parameter real i_bit0 = 29.4e-9 from [0:inf);
    parameter real i_bit1 = 58.8e-9 from [0:inf);
    parameter real i_bit2 = 117.6e-9 from [0:inf);
    parameter real i_bit3 = 235.2e-9 from [0:inf);
    parameter real i_bit4 = 470.4e-9 from [0:inf);
    parameter real i_bit5 = 940.8e-9 from [0:inf);

    // X port: Zx = Rx + s Lx, Rx = rho re + rs, Lx = lx_0 + lx_1 re + lx_2 re^2, re = VT/(2 I0)
    parameter real rho = 1.0 from (0:inf);
    parameter real rs = 0.0;
    parameter real lx_0 = 0.0;
    parameter real lx_1 = 0.0;
    parameter real lx_2 = 0.0;

    // tracking and port figures, each p_0 + p_1 re
    parameter real alpha_0 = 1.0;
    parameter real alpha_1 = 0.0;
    parameter real tau_alpha_0 = 0.0;
    parameter real tau_alpha_1 = 0.0;
    parameter real beta_0 = 1.0;
    parameter real beta_1 = 0.0;
    parameter real tau_beta_0 = 0.0;
    parameter real tau_beta_1 = 0.0;
    parameter real gz_0 = 0.0;
    parameter real gz_1 = 0.0;
    parameter real cz_0 = 0.0;
    parameter real cz_1 = 0.0;
    parameter real gy_0 = 0.0;
    parameter real gy_1 = 0.0;
    parameter real cy_0 = 0.0;
    parameter real cy_1 = 0.0;
    parameter real cyx_0 = 0.0;
    parameter real cyx_1 = 0.0;

    // buffer: input capacitance, gain and one pole
    parameter real c_buffer = 0.0 from [0:inf);
    parameter real gain = 1.0 from (0:inf);
    parameter real pole = 20e6 from (0:inf);

    real i0, re, rx, lx, alpha, tau_alpha, beta, tau_beta, gz, cz, gy, cy, cyx;

    analog begin
        // DAC
        i0 = i_fixed
            + i_bit0 * (code % 2)
            + i_bit1 * ((code / 2) % 2)
            + i_bit2 * ((code / 4) % 2)
            + i_bit3 * ((code / 8) % 2)
            + i_bit4 * ((code / 16) % 2)
            + i_bit5 * ((code / 32) % 2);

        // conveyor figures at this I0 and temperature
        re = $vt / (2.0 * i0);
        rx = rho * re + rs;
        lx = lx_0 + lx_1 * re + lx_2 * re * re;
        alpha = alpha_0 + alpha_1 * re;
        tau_alpha = tau_alpha_0 + tau_alpha_1 * re;
        beta = beta_0 + beta_1 * re;
        tau_beta = tau_beta_0 + tau_beta_1 * re;
        gz = gz_0 + gz_1 * re;
        cz = cz_0 + cz_1 * re;
        gy = gy_0 + gy_1 * re;
        cy = cy_0 + cy_1 * re;
        cyx = cyx_0 + cyx_1 * re;

        // C1 into Y, R1 to VREF, Y input and its current from X=Z
        I(in, y) <+ c1 * ddt(V(in, y));
        V(r1_path) <+ (r1 + r_vref) * I(r1_path) + l_vref * ddt(I(r1_path));
        I(y, vss) <+ gy * V(y, vss) + (cy + c_wire_y) * ddt(V(y, vss)) - cyx * ddt(V(x, vss));

        // X follows Y through one pole, V(y_follow) = beta(s) V(y)
        I(y_follow, vss) <+ V(y_follow, vss) + tau_beta * ddt(V(y_follow, vss)) - beta * V(y, vss);
        V(x_port) <+ V(y_follow, vss) + rx * I(x_port) + lx * ddt(I(x_port));

        // Z copies X through one pole, V(z_current) = alpha(s) ix times 1 MOhm
        I(z_current, vss) <+ (V(z_current, vss) + tau_alpha * ddt(V(z_current, vss))) / 1e6 - alpha * I(x_port);
        I(x, vss) <+ V(z_current, vss) / 1e6 + gz * V(x, vss) + cz * ddt(V(x, vss));

        // C2, the buffer's input and the wire on X=Z
        I(x, vss) <+ (c2 + c_buffer + c_wire_x) * ddt(V(x, vss));

        // buffer
        I(buffered, vss) <+ V(buffered, vss) + ddt(V(buffered, vss)) / (`M_TWO_PI * pole) - gain * V(x, vss);
        V(out, vss) <+ V(buffered, vss);
    end
endmodule
