// rx_code_out: the load after reset, enable lines, two-word hold, code_load toggle, changes queued behind a hold
`timescale 1ps/1ps
module tb_code_out;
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

    logic [86:0] lines;
    assign lines = {ctle_units, thr_p_enp, thr_p_enn, thr_m_enp, thr_m_enn, thr_e_enp, thr_e_enn,
                    trim_p_enp, trim_p_enn, trim_m_enp, trim_m_enn, trim_e_enp, trim_e_enn};

    // edge count and the edges at which the lines and code_load changed
    int edge_count = 0, line_edges[$], toggle_edges[$], loaded_edges[$];
    logic [86:0] lines_before;
    logic        load_before;
    always @(posedge clk) begin
        lines_before = lines;
        load_before  = code_load;
        #1;
        edge_count++;
        if (lines !== lines_before) line_edges.push_back(edge_count);
        if (code_load !== load_before) toggle_edges.push_back(edge_count);
        if (loaded) loaded_edges.push_back(edge_count);
    end

    int first;
    initial begin
        // codes after reset equal to the lines' reset value: one load all the same
        #4000 rst_n = 1'b1;
        line_edges.delete(); toggle_edges.delete(); loaded_edges.delete();
        first = edge_count + 1;
        repeat (6) @(posedge clk);
        #2;
        check(toggle_edges.size() == 1 && toggle_edges[0] == first + 2 && line_edges.size() == 0,
              $sformatf("one toggle after reset, on edge %0d of the release, with no line moving",
                        toggle_edges.size() ? toggle_edges[0] - first + 1 : 0));
        check(idle && primed && code_load == 1'b1 && lines == '0, "idle after the first load with every line low");

        // one change
        line_edges.delete(); toggle_edges.delete(); loaded_edges.delete();
        @(negedge clk);
        first = edge_count + 1;
        thr_p_next  = 8'sd5;
        thr_m_next  = -8'sd5;
        thr_e_next  = 8'sd127;
        trim_p_next = -6'sd31;
        trim_m_next = 6'sd31;
        trim_e_next = 6'sd0;
        ctle_next   = 4'd11;
        repeat (6) @(posedge clk);
        #2;
        check(line_edges.size() == 1 && line_edges[0] == first, "lines change once, on the next edge");
        check(toggle_edges.size() == 1 && toggle_edges[0] == first + 2, "code_load toggles two edges after the lines");
        check(loaded_edges.size() == 1 && loaded_edges[0] == first + 2, "loaded is high for the one word that follows the toggle");
        check(thr_p_enn == 7'd5 && thr_p_enp == 7'd0 && thr_m_enp == 7'd5 && thr_m_enn == 7'd0
              && thr_e_enn == 7'd127 && thr_e_enp == 7'd0,
              $sformatf("thr +5 -5 +127 as enp/enn %b/%b %b/%b %b/%b", thr_p_enp, thr_p_enn,
                        thr_m_enp, thr_m_enn, thr_e_enp, thr_e_enn));
        check(trim_p_enp == 5'd31 && trim_p_enn == 5'd0 && trim_m_enn == 5'd31 && trim_m_enp == 5'd0
              && trim_e_enp == 5'd0 && trim_e_enn == 5'd0,
              $sformatf("trim -31 +31 0 as enp/enn %b/%b %b/%b %b/%b", trim_p_enp, trim_p_enn,
                        trim_m_enp, trim_m_enn, trim_e_enp, trim_e_enn));
        check(ctle_units == 15'b000_0111_1111_1111, $sformatf("ctle 11 as units %b", ctle_units));

        // two changes one word apart: the second waits for the first toggle
        line_edges.delete(); toggle_edges.delete(); loaded_edges.delete();
        @(negedge clk);
        first = edge_count + 1;
        thr_p_next = 8'sd6;
        @(negedge clk);
        thr_p_next = -8'sd7;
        repeat (8) @(posedge clk);
        #2;
        check(line_edges.size() == 2 && line_edges[0] == first && line_edges[1] == first + 3,
              "a change during the hold is taken on the edge after the toggle");
        check(toggle_edges.size() == 2 && toggle_edges[0] == first + 2 && toggle_edges[1] == first + 5,
              "each set of lines gets its own toggle");
        check(thr_p_enp == 7'd7 && thr_p_enn == 7'd0, "the later value wins");

        // a reset brings the load back although the codes stay as they are
        rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        line_edges.delete(); toggle_edges.delete(); loaded_edges.delete();
        first = edge_count + 1;
        repeat (6) @(posedge clk);
        #2;
        check(line_edges.size() == 1 && line_edges[0] == first && toggle_edges.size() == 1
              && toggle_edges[0] == first + 2 && thr_p_enp == 7'd7,
              "after a second reset the lines come back on the first edge and load two edges later");
        finish_tb();
    end
endmodule
