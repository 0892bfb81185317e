// Bit-level stand-in for the lane: PRBS7 through three cursors, two DFE slicers and an error slicer
`timescale 1ps/1ps
module lane_standin #(
    parameter real H0_MV      = 90.0,
    parameter real H1_MV      = 30.0,
    parameter real H2_MV_CODE = 4.0,   // h2 per CTLE code away from the null
    parameter real CTLE_NULL  = 9.0,
    parameter real H3_MV      = 0.0,
    parameter real NOISE_MV   = 0.0,
    parameter int  SEED       = 1,
    parameter real THR_LSB_MV = 2.0,
    parameter real TRIM_LSB_MV = 3.0,
    parameter int  LATENCY_PS = 6000   // three words from the load toggle to the decisions
) (
    input  logic        ck2g,
    input  logic [14:0] ctle_units,
    input  logic [6:0]  thr_p_enp,
    input  logic [6:0]  thr_p_enn,
    input  logic [6:0]  thr_m_enp,
    input  logic [6:0]  thr_m_enn,
    input  logic [6:0]  thr_e_enp,
    input  logic [6:0]  thr_e_enn,
    input  logic [4:0]  trim_p_enp,
    input  logic [4:0]  trim_p_enn,
    input  logic [4:0]  trim_m_enp,
    input  logic [4:0]  trim_m_enn,
    input  logic [4:0]  trim_e_enp,
    input  logic [4:0]  trim_e_enn,
    input  logic        code_load,
    input  logic       mute,
    input  logic [1:0] sel_mode,
    output logic [3:0] dout,
    output logic [3:0] eout
);

    // drift: a testbench may move h1 and the h2 null while the lane runs
    real h1_mv     = H1_MV;
    real null_code = CTLE_NULL;

    real offset_p_mv = 0.0;
    real offset_m_mv = 0.0;
    real offset_e_mv = 0.0;

    // Codes from the enable lines: enn carries a positive code, enp a negative one. Lines that
    // are no code at all (both sides on, or a CTLE bank that is not a thermometer) are counted.
    int bad_loads = 0;

    function automatic int steered_code(input logic [6:0] enp, input logic [6:0] enn);
        if (enp != 7'd0 && enn != 7'd0) bad_loads++;
        return (enn != 7'd0) ? int'(enn) : -int'(enp);
    endfunction

    function automatic int units_on(input logic [14:0] units);
        int count;
        count = $countones(units);
        if (units != 15'((1 << count) - 1)) bad_loads++;
        return count;
    endfunction

    // codes in the slicers, loaded on each toggle after the latency
    int code_ctle = 0, code_thr_p = 0, code_thr_m = 0, code_thr_e = 0;
    int code_trim_p = 0, code_trim_m = 0, code_trim_e = 0;
    int loads = 0;

    always @(code_load) begin
        code_ctle   <= #(LATENCY_PS) units_on(ctle_units);
        code_thr_p  <= #(LATENCY_PS) steered_code(thr_p_enp, thr_p_enn);
        code_thr_m  <= #(LATENCY_PS) steered_code(thr_m_enp, thr_m_enn);
        code_thr_e  <= #(LATENCY_PS) steered_code(thr_e_enp, thr_e_enn);
        code_trim_p <= #(LATENCY_PS) steered_code(7'(trim_p_enp), 7'(trim_p_enn));
        code_trim_m <= #(LATENCY_PS) steered_code(7'(trim_m_enp), 7'(trim_m_enn));
        code_trim_e <= #(LATENCY_PS) steered_code(7'(trim_e_enp), 7'(trim_e_enn));
        loads = loads + 1;
    end

    // PRBS7 source
    logic [6:0] prbs = 7'h7F;
    logic       d_last = 1'b0;
    real        s1 = -1.0, s2 = -1.0, s3 = -1.0;
    int         seed = SEED;

    initial begin
        dout = 4'd0;
        eout = 4'd0;
    end

    always @(negedge ck2g) begin
        logic [3:0] dn, en;
        for (int i = 0; i < 4; i++) begin
            logic bit_now, qp, qm;
            real  s0, y;
            bit_now = prbs[6] ^ prbs[5];
            prbs    = {prbs[5:0], bit_now};
            s0      = bit_now ? 1.0 : -1.0;
            y       = H0_MV * s0 + h1_mv * s1 + H2_MV_CODE * (null_code - code_ctle) * s2 + H3_MV * s3;
            if (mute) y = 0.0;
            if (NOISE_MV > 0.0) y = y + NOISE_MV * $dist_normal(seed, 0, 1000) / 1000.0;
            s3 = s2;
            s2 = s1;
            s1 = s0;
            qp = (y + offset_p_mv) > (code_thr_p * THR_LSB_MV + code_trim_p * TRIM_LSB_MV);
            qm = (y + offset_m_mv) > (code_thr_m * THR_LSB_MV + code_trim_m * TRIM_LSB_MV);
            case (sel_mode)
                2'b01:   dn[i] = qp;
                2'b10:   dn[i] = qm;
                default: dn[i] = d_last ? qp : qm;
            endcase
            d_last = dn[i];
            en[i]  = (y + offset_e_mv) > (code_thr_e * THR_LSB_MV + code_trim_e * TRIM_LSB_MV);
        end
        dout <= dn;
        eout <= en;
    end

endmodule
