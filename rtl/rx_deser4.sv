// 1:4 nibble capture and the divide-by-4 word clock
module rx_deser4 (
    input  logic        ck2g,
    input  logic        rst_n,
    input  logic [3:0]  dout,
    input  logic [3:0]  eout,
    output logic        wck,
    output logic        rst_ck_n,
    output logic [15:0] data_word,
    output logic [15:0] err_word
);

    // reset release in the 2 GHz domain
    logic [1:0] rst_sync;
    always_ff @(posedge ck2g or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_ck_n = rst_sync[1];

    // divider and nibble slot
    logic [1:0] slot;
    always_ff @(posedge ck2g or negedge rst_n)
        if (!rst_n)           slot <= 2'd0;
        else if (rst_sync[1]) slot <= slot + 2'd1;

    assign wck = slot[1];

    // The word register loads on the edge where wck falls, so it is stable for a whole
    // word around the rising edge of wck that the word logic uses.
    logic [11:0] data_shift, err_shift;
    always_ff @(posedge ck2g or negedge rst_n)
        if (!rst_n) begin
            data_shift <= '0;
            err_shift  <= '0;
            data_word  <= '0;
            err_word   <= '0;
        end else if (rst_sync[1]) begin
            data_shift <= {dout, data_shift[11:4]};
            err_shift  <= {eout, err_shift[11:4]};
            if (slot == 2'd3) begin
                data_word <= {dout, data_shift};
                err_word  <= {eout, err_shift};
            end
        end

endmodule
