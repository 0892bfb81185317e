// Code output register: holds each new set of codes for two words, then toggles code_load
module rx_code_out (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        ctle_next,
    input  logic signed [7:0] thr_p_next,
    input  logic signed [7:0] thr_m_next,
    input  logic signed [7:0] thr_e_next,
    input  logic signed [5:0] trim_p_next,
    input  logic signed [5:0] trim_m_next,
    input  logic signed [5:0] trim_e_next,
    output logic [3:0]        ctle,
    output logic [7:0]        thr_p,
    output logic [7:0]        thr_m,
    output logic [7:0]        thr_e,
    output logic [5:0]        trim_p,
    output logic [5:0]        trim_m,
    output logic [5:0]        trim_e,
    output logic              code_load,
    output logic              taking,
    output logic              idle,
    output logic              loaded
);

    // sign-magnitude, sign 1 for a positive code
    function automatic logic [7:0] thr_pins(input logic signed [7:0] value);
        return {value > 0, value[7] ? 7'(-value) : value[6:0]};
    endfunction

    function automatic logic [5:0] trim_pins(input logic signed [5:0] value);
        return {value > 0, value[5] ? 5'(-value) : value[4:0]};
    endfunction

    logic [45:0] bus_next, bus;
    assign bus_next = {ctle_next, thr_pins(thr_p_next), thr_pins(thr_m_next), thr_pins(thr_e_next),
                       trim_pins(trim_p_next), trim_pins(trim_m_next), trim_pins(trim_e_next)};
    assign {ctle, thr_p, thr_m, thr_e, trim_p, trim_m, trim_e} = bus;

    // hold count: 2 on the edge that loads the bus, toggle on the edge that takes it to 0
    logic [1:0] hold;
    assign taking = (hold == 2'd0) && (bus_next != bus);
    assign idle   = (hold == 2'd0) && (bus_next == bus);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bus       <= {4'd0, 42'd0};
            hold      <= 2'd0;
            code_load <= 1'b0;
            loaded    <= 1'b0;
        end else begin
            loaded <= 1'b0;
            if (taking) begin
                bus  <= bus_next;
                hold <= 2'd2;
            end else if (hold != 2'd0) begin
                hold <= hold - 2'd1;
                if (hold == 2'd1) begin
                    code_load <= ~code_load;
                    loaded    <= 1'b1;
                end
            end
        end

endmodule
