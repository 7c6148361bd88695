// =============================================================================
// atalf_filter.sv : per-cycle real-number model of the ATALF filter
// =============================================================================

module atalf_filter (
    input  logic   strobe,
    input  logic   reset,
    input  real    vin,
    output real    vout,

    input  real    c_in, c_fb, c_12, c_d, c_f1, c_f2,
    input  real    c_x1, c_x2,
    input  real    inv_gain_a1_0, inv_gain_a1_2, inv_gain_a1_4,
    input  real    inv_gain_a2_0, inv_gain_a2_2, inv_gain_a2_4,
    input  real    settle_a1, settle_a2,
    input  real    noise_q1, noise_q2, noise_v1, noise_v2,
    input  integer seed
);

    localparam int STEPS = 4;

    // outputs (V1, V2) and x voltages (v1, v2) of the last cycle
    real    level1, level2, x1, x2;
    integer state;

    function automatic real settled(input real charge, feedback, c_x, e0, e2, e4);
        real level, inverse;
        level = charge / feedback;
        for (int step = 0; step < STEPS; step++) begin
            inverse = e0 + e2 * level ** 2 + e4 * level ** 4;
            level = charge / (feedback + (feedback + c_x) * inverse);
        end
        return level;
    endfunction

    function real gauss();
        return $dist_normal(state, 0, 1000000) / 1.0e6;
    endfunction

    always @(posedge strobe) begin
        real charge, level;

        if (reset) begin
            level1 = 0.0;
            level2 = 0.0;
            x1     = 0.0;
            x2     = 0.0;
            state  = seed;
            vout  <= 0.0;
        end else begin
            // A2 on
            charge = c_f2 * level2 - c_f2 * x2 + c_12 * level1 + noise_q2 * gauss();
            level  = (1.0 - settle_a2)
                     * settled(charge, c_f2, c_x2, inv_gain_a2_0, inv_gain_a2_2, inv_gain_a2_4);
            x2     = (c_f2 * level - charge) / (c_f2 + c_x2) + noise_v2 * gauss();
            level2 = (charge + (c_f2 + c_x2) * x2) / c_f2;

            // A1 on
            charge = c_f1 * level1 - c_f1 * x1 + c_in * vin - c_fb * level2 + noise_q1 * gauss();
            level  = (1.0 - settle_a1)
                     * settled(charge, c_f1 + c_d, c_x1, inv_gain_a1_0, inv_gain_a1_2, inv_gain_a1_4);
            x1     = ((c_f1 + c_d) * level - charge) / (c_f1 + c_d + c_x1) + noise_v1 * gauss();
            level1 = (charge + (c_f1 + c_d + c_x1) * x1) / (c_f1 + c_d);

            vout  <= level2;
        end
    end

endmodule
