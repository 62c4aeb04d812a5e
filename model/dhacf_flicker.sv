`timescale 1ns/1fs

// Flicker of a ring's fractional frequency y = df/f, with S_y(f) = H / f one-sided.
// y is the sum of first-order sections, one at each corner
// f_k = F_LOW * 10^(k / PER_DECADE) for k = 0 .. DECADES * PER_DECADE. Each section
// has variance sigma^2 = H * ln(10) / PER_DECADE and the one-sided spectrum
// S_k(f) = (2 sigma^2 / (pi f_k)) / (1 + (f / f_k)^2). The sum follows H / f within 3 %
// from a decade inside the lowest corner to a decade inside the highest, and falls to
// 0.68 H / f at those corners.
module dhacf_flicker #(
    parameter real H = 0.0,
    parameter real F_LOW = 1.0,
    parameter int DECADES = 4,
    parameter int PER_DECADE = 2,
    parameter real UPDATE_S = 1.0e-6,
    parameter int SEED = 1
) (
    output real y
);

    localparam int SECTIONS = DECADES * PER_DECADE + 1;
    localparam real PI = 3.14159265358979;

    real x [SECTIONS];
    real rho [SECTIONS];
    real kick [SECTIONS];
    integer seeds [SECTIONS];

    // sections, started from their stationary spread
    // Every update is the exact step of the section over UPDATE_S, so the update
    // rate only has to be well above the top corner.
    initial begin
        real sigma, corner, sum;
        integer seed;

        if (H < 0.0) $fatal(1, "dhacf_flicker: H = %g is negative", H);
        sigma = $sqrt(H * $ln(10.0) / PER_DECADE);
        sum = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            corner = F_LOW * 10.0 ** (real'(k) / PER_DECADE);
            rho[k] = $exp(-2.0 * PI * corner * UPDATE_S);
            kick[k] = $sqrt(1.0 - rho[k] * rho[k]) * sigma;
            seed = SEED + 104729 * k;
            x[k] = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
            seeds[k] = seed;
            sum += x[k];
        end
        y = sum;

        if (H > 0.0)
            forever begin
                #(UPDATE_S * 1.0e9);
                sum = 0.0;
                for (int k = 0; k < SECTIONS; k++) begin
                    seed = seeds[k];
                    x[k] = rho[k] * x[k] + kick[k] * $dist_normal(seed, 0, 1000000) / 1.0e6;
                    seeds[k] = seed;
                    sum += x[k];
                end
                y = sum;
            end
    end

endmodule
