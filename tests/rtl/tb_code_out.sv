// rx_code_out: sign-magnitude pins, two-word hold, code_load toggle, changes queued behind a hold
`timescale 1ps/1ps
module tb_code_out;
    `include "tb_check.svh"

    logic              clk = 1'b0, rst_n = 1'b0;
    logic [3:0]        ctle_next = 4'd0;
    logic signed [7:0] thr_p_next = '0, thr_m_next = '0, thr_e_next = '0;
    logic signed [5:0] trim_p_next = '0, trim_m_next = '0, trim_e_next = '0;
    logic [3:0]        ctle;
    logic [7:0]        thr_p, thr_m, thr_e;
    logic [5:0]        trim_p, trim_m, trim_e;
    logic              code_load, taking, idle, loaded;

    always #1000 clk = ~clk;
    rx_code_out dut (.*);

    // edge count and the edges at which the pins and code_load changed
    int edge_count = 0, pin_edges[$], toggle_edges[$], loaded_edges[$];
    logic [45:0] pins_before;
    logic        load_before;
    always @(posedge clk) begin
        pins_before = {ctle, thr_p, thr_m, thr_e, trim_p, trim_m, trim_e};
        load_before = code_load;
        #1;
        edge_count++;
        if ({ctle, thr_p, thr_m, thr_e, trim_p, trim_m, trim_e} !== pins_before) pin_edges.push_back(edge_count);
        if (code_load !== load_before) toggle_edges.push_back(edge_count);
        if (loaded) loaded_edges.push_back(edge_count);
    end

    int first;
    initial begin
        #3000 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #2;
        check(idle && code_load == 1'b0 && thr_p == 8'd0, "idle after reset with all codes 0");

        // one change
        pin_edges.delete(); toggle_edges.delete(); loaded_edges.delete();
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
        check(pin_edges.size() == 1 && pin_edges[0] == first, $sformatf("pins change once, on the next edge"));
        check(toggle_edges.size() == 1 && toggle_edges[0] == first + 2, "code_load toggles two edges after the pins");
        check(loaded_edges.size() == 1 && loaded_edges[0] == first + 2, "loaded is high for the one word that follows the toggle");
        check(thr_p == 8'b1000_0101 && thr_m == 8'b0000_0101 && thr_e == 8'b1111_1111,
              $sformatf("thr pins +5 -5 +127 as %b %b %b", thr_p, thr_m, thr_e));
        check(trim_p == 6'b01_1111 && trim_m == 6'b11_1111 && trim_e == 6'b00_0000,
              $sformatf("trim pins -31 +31 0 as %b %b %b", trim_p, trim_m, trim_e));
        check(ctle == 4'd11, "ctle passes unchanged");

        // two changes one word apart: the second waits for the first toggle
        pin_edges.delete(); toggle_edges.delete(); loaded_edges.delete();
        @(negedge clk);
        first = edge_count + 1;
        thr_p_next = 8'sd6;
        @(negedge clk);
        thr_p_next = 8'sd7;
        repeat (8) @(posedge clk);
        #2;
        check(pin_edges.size() == 2 && pin_edges[0] == first && pin_edges[1] == first + 3,
              "a change during the hold is taken on the edge after the toggle");
        check(toggle_edges.size() == 2 && toggle_edges[0] == first + 2 && toggle_edges[1] == first + 5,
              "each set of pins gets its own toggle");
        check(thr_p == 8'b1000_0111, "the later value wins");
        finish_tb();
    end
endmodule
