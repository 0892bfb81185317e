// rx_deser4: nibble order, word clock and the word's stable window
`timescale 1ps/1ps
module tb_deser4;
    `include "tb_check.svh"

    logic        ck2g = 1'b0, rst_n = 1'b0;
    logic [3:0]  dout = '0, eout = '0;
    logic        wck, rst_ck_n;
    logic [15:0] data_word, err_word;

    always #250 ck2g = ~ck2g;
    rx_deser4 dut (.*);

    // counting nibbles, changed on the falling edge; error nibbles are their complement
    logic [3:0] count = 4'd0;
    always @(negedge ck2g) begin
        dout  <= count;
        eout  <= ~count;
        count <= count + 4'd1;
    end

    // wck period and word changes against wck
    realtime last_rise = 0, period = 0;
    int      rises = 0, bad_changes = 0;
    always @(posedge wck) begin
        if (rises > 0) period = $realtime - last_rise;
        last_rise = $realtime;
        rises++;
    end
    always @(data_word)
        if (rst_ck_n && wck !== 1'b0) bad_changes++;

    int ordered = 0, complemented = 0, words = 0;
    initial begin
        #3000 rst_n = 1'b1;
        repeat (3) @(posedge wck);
        repeat (20) begin
            @(posedge wck);
            words++;
            if (data_word[7:4] == data_word[3:0] + 4'd1 && data_word[11:8] == data_word[3:0] + 4'd2
                && data_word[15:12] == data_word[3:0] + 4'd3)
                ordered++;
            if (err_word == ~data_word) complemented++;
        end
        check(ordered == words, $sformatf("oldest nibble in bits 3:0 in %0d of %0d words", ordered, words));
        check(complemented == words, $sformatf("error word pairs with its data word in %0d of %0d", complemented, words));
        check(period == 2000, $sformatf("wck period 2000 ps, measured %0t", period));
        check(bad_changes == 0, $sformatf("words change only while wck is low, %0d changes otherwise", bad_changes));
        finish_tb();
    end
endmodule
