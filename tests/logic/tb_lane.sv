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
    output logic [63:0] pins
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

    logic [3:0] ctle;
    logic [7:0] thr_p, thr_m, thr_e;
    logic [5:0] trim_p, trim_m, trim_e;
    logic       code_load, mute, precharge;
    logic [1:0] sel_mode;

    rx_ctrl dut (
        .ck2g(ck2g), .rst_n(rst_n), .dout(dout), .eout(eout), .wck(wck),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .ctle(ctle), .thr_p(thr_p), .thr_m(thr_m), .thr_e(thr_e),
        .trim_p(trim_p), .trim_m(trim_m), .trim_e(trim_e),
        .code_load(code_load), .mute(mute), .precharge(precharge), .sel_mode(sel_mode)
    );

    // every output in one vector, read once a word
    assign pins = {13'd0, sel_mode, precharge, mute, code_load, trim_e, trim_m, trim_p,
                   thr_e, thr_m, thr_p, ctle};

endmodule
