// rx_code_out over every code of every field: one line of codes and enable lines after each load
`timescale 1ps/1ps
module tb_code_map;
    `include "tb_check.svh"

    logic              clk = 1'b0, rst_n = 1'b0;
    logic [3:0]        ctle_next = 4'd0;
    logic signed [7:0] thr_p_next = '0, thr_m_next = '0, thr_e_next = '0;
    logic signed [5:0] trim_p_next = '0, trim_m_next = '0, trim_e_next = '0;
    logic [14:0]       ctle_units;
    logic [6:0]        thr_p_enp, thr_p_enn, thr_m_enp, thr_m_enn, thr_e_enp, thr_e_enn;
    logic [4:0]        trim_p_enp, trim_p_enn, trim_m_enp, trim_m_enn, trim_e_enp, trim_e_enn;
    logic              code_load, primed, taking, idle, loaded;

    always #1000 clk = ~clk;
    rx_code_out dut (.*);

    // Step n sets thr_p to n - 127 and walks the other fields through their ranges in other
    // orders, so 255 steps give every field every code and the CTLE code changes on each step.
    localparam int STEPS = 255;
    int loads = 0;

    initial begin
        #4000 rst_n = 1'b1;
        @(posedge loaded);
        for (int n = 0; n < STEPS; n++) begin
            @(negedge clk);
            ctle_next   = 4'(n % 16);
            thr_p_next  = 8'(n - 127);
            thr_m_next  = 8'(127 - n);
            thr_e_next  = 8'((n * 37) % 255 - 127);
            trim_p_next = 6'(n % 63 - 31);
            trim_m_next = 6'(31 - n % 63);
            trim_e_next = 6'((n * 5) % 63 - 31);
            @(posedge loaded);
            #1;
            loads++;
            $display("map ctle=%0d thr_p=%0d thr_m=%0d thr_e=%0d trim_p=%0d trim_m=%0d trim_e=%0d",
                     ctle_next, thr_p_next, thr_m_next, thr_e_next, trim_p_next, trim_m_next, trim_e_next,
                     " ctle_units=%b thr_p_enp=%b thr_p_enn=%b thr_m_enp=%b thr_m_enn=%b thr_e_enp=%b thr_e_enn=%b",
                     ctle_units, thr_p_enp, thr_p_enn, thr_m_enp, thr_m_enn, thr_e_enp, thr_e_enn,
                     " trim_p_enp=%b trim_p_enn=%b trim_m_enp=%b trim_m_enn=%b trim_e_enp=%b trim_e_enn=%b",
                     trim_p_enp, trim_p_enn, trim_m_enp, trim_m_enn, trim_e_enp, trim_e_enn);
        end
        check(loads == STEPS, $sformatf("%0d loads for %0d steps", loads, STEPS));
        finish_tb();
    end

    initial begin
        #10_000_000;
        $display("tb_timeout");
        $finish;
    end
endmodule
