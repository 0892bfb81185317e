// rx_ctrl on the stand-in with noise and the h2 null between CTLE codes 8 and 9: training converges
`timescale 1ps/1ps
`ifndef NULL_CODE
`define NULL_CODE 8.4
`endif
`ifndef H3_MV
`define H3_MV 1.0
`endif
`ifndef NOISE_MV
`define NOISE_MV 0.8
`endif
module tb_ctle_null;
    `include "tb_check.svh"

    logic        ck2g = 1'b0, rst_n = 1'b0;
    logic [3:0]  dout, eout;
    logic        wck, reg_we = 1'b0;
    logic [5:0]  reg_addr = 6'h01;
    logic [15:0] reg_wdata = '0, reg_rdata;
    logic [14:0] ctle_units;
    logic [6:0]  thr_p_enp, thr_p_enn, thr_m_enp, thr_m_enn, thr_e_enp, thr_e_enn;
    logic [4:0]  trim_p_enp, trim_p_enn, trim_m_enp, trim_m_enn, trim_e_enp, trim_e_enn;
    logic        code_load, mute, precharge;
    logic [1:0]  sel_mode;

    always #250 ck2g = ~ck2g;

    // cursors of the tt pulse response near CTLE code 8, with h1 negative as there
    rx_ctrl dut (.*);
    lane_standin #(.H0_MV(135.0), .H1_MV(-28.0), .H2_MV_CODE(2.5), .CTLE_NULL(`NULL_CODE), .H3_MV(`H3_MV),
                   .NOISE_MV(`NOISE_MV), .SEED(7), .THR_LSB_MV(1.82)) lane (.*);

    task automatic write_reg(input logic [5:0] addr, input logic [15:0] data);
        @(negedge wck);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge wck);
        reg_we    = 1'b0;
        reg_addr  = 6'h01;
    endtask

    int changes = 0, words = 0, state;
    logic [3:0] last_ctle;
    initial begin
        #10000 rst_n = 1'b1;
        repeat (4) @(posedge wck);
        write_reg(6'h0A, 16'd20);
        write_reg(6'h0B, 16'd40);
        write_reg(6'h02, 16'd4);
        write_reg(6'h00, 16'h000F);

        // default T_ADAPT and CONV_WORDS
        state = 1;
        while (state != 5 && state != 15 && words < 70000) begin
            @(posedge wck);
            #1 state = int'(reg_rdata[3:0]);
            words++;
        end
        check(state == 5, $sformatf("training reaches track, state %0d after %0d words", state, words));
        check(dut.adapt.ctle == 8 || dut.adapt.ctle == 9, $sformatf("CTLE next to the null, %0d", dut.adapt.ctle));
        check(dut.adapt.h1 >= -17 && dut.adapt.h1 <= -13, $sformatf("h1 -15 +-2 codes, %0d", dut.adapt.h1));

        // tracking: the CTLE code holds, or moves once at most
        last_ctle = dut.adapt.ctle;
        repeat (4000) begin
            @(posedge wck);
            if (dut.adapt.ctle != last_ctle) changes++;
            last_ctle = dut.adapt.ctle;
        end
        check(changes <= 1, $sformatf("CTLE changes at most once over 4000 words of tracking, %0d changes", changes));

        // drift: h1 to -20 mV and the null to 9.6 codes, followed in tracking
        lane.h1_mv     = -20.0;
        lane.null_code = lane.null_code + 1.2;
        repeat (5000) @(posedge wck);
        check(dut.adapt.h1 >= -13 && dut.adapt.h1 <= -9, $sformatf("h1 follows to -11 +-2 codes, %0d", dut.adapt.h1));
        check(dut.adapt.ctle == 9 || dut.adapt.ctle == 10, $sformatf("CTLE follows to 9 or 10, %0d", dut.adapt.ctle));
        finish_tb();
    end
endmodule
