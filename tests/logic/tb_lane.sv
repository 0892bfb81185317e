// rx_ctrl with its 2 GHz clock and a nibble serialiser, for the cocotb lane driver
`timescale 1ps/1ps
module tb_lane (
    input  logic        rst_n,
    input  logic [31:0] stream,
    input  logic        reg_we,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        wck,
    output logic [95:0] pins
);

    logic ck2g = 1'b0;
    always #250 ck2g = ~ck2g;

    // nibble serialiser
    // A word written at a falling edge of wck goes out from the next falling edge of ck2g, so
    // its four nibbles fill the slots of one rx_ctrl word, which the word logic takes at the
    // second rising edge of wck after the write.
    logic [15:0] data_word, err_word;
    assign {err_word, data_word} = stream;

    logic [3:0]  dout = 4'd0, eout = 4'd0;
    logic [11:0] data_rest = '0, err_rest = '0;
    logic        wck_before = 1'b0;
    always @(negedge ck2g) begin
        if (!wck && wck_before) begin
            dout      <= data_word[3:0];
            eout      <= err_word[3:0];
            data_rest <= data_word[15:4];
            err_rest  <= err_word[15:4];
        end else begin
            dout      <= data_rest[3:0];
            eout      <= err_rest[3:0];
            data_rest <= {4'd0, data_rest[11:4]};
            err_rest  <= {4'd0, err_rest[11:4]};
        end
        wck_before <= wck;
    end

    logic [14:0] ctle_units;
    logic [6:0]  thr_p_enp, thr_p_enn, thr_m_enp, thr_m_enn, thr_e_enp, thr_e_enn;
    logic [4:0]  trim_p_enp, trim_p_enn, trim_m_enp, trim_m_enn, trim_e_enp, trim_e_enn;
    logic        code_load, mute, precharge;
    logic [1:0]  sel_mode;

    rx_ctrl dut (
        .ck2g(ck2g), .rst_n(rst_n), .dout(dout), .eout(eout), .wck(wck),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .ctle_units(ctle_units),
        .thr_p_enp(thr_p_enp), .thr_p_enn(thr_p_enn), .thr_m_enp(thr_m_enp), .thr_m_enn(thr_m_enn),
        .thr_e_enp(thr_e_enp), .thr_e_enn(thr_e_enn),
        .trim_p_enp(trim_p_enp), .trim_p_enn(trim_p_enn), .trim_m_enp(trim_m_enp), .trim_m_enn(trim_m_enn),
        .trim_e_enp(trim_e_enp), .trim_e_enn(trim_e_enn),
        .code_load(code_load), .mute(mute), .precharge(precharge), .sel_mode(sel_mode)
    );

    // every output in one vector, read once a word
    assign pins = {4'd0, sel_mode, precharge, mute, code_load,
                   trim_e_enn, trim_e_enp, trim_m_enn, trim_m_enp, trim_p_enn, trim_p_enp,
                   thr_e_enn, thr_e_enp, thr_m_enn, thr_m_enp, thr_p_enn, thr_p_enp, ctle_units};

endmodule
