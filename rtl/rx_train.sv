// Training sequencer: precharge, offset calibration, settling, adaptation, then tracking.
// Every state but track ends on a word count, and a calibration failure or an adaptation that
// does not converge within t_adapt words ends in the fail state with the front end muted.
// Nothing advances while override is set.
module rx_train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        override,
    input  logic        track_enable,
    input  logic [15:0] t_precharge,
    input  logic [15:0] t_settle,
    input  logic [15:0] t_adapt,
    input  logic        cal_done,
    input  logic [2:0]  cal_fail,
    input  logic        converged,
    output logic [3:0]  state,
    output logic        mute,
    output logic        precharge,
    output logic        cal_clear,
    output logic        cal_start,
    output logic        cal_run,
    output logic        adapt_init,
    output logic        adapt_enable,
    output logic        adapt_train,
    output logic        timeout
);

    localparam logic [3:0] RESET     = 4'd0;
    localparam logic [3:0] PRECHARGE = 4'd1;
    localparam logic [3:0] CAL       = 4'd2;
    localparam logic [3:0] SETTLE    = 4'd3;
    localparam logic [3:0] ADAPT     = 4'd4;
    localparam logic [3:0] TRACK     = 4'd5;
    localparam logic [3:0] FAIL      = 4'd15;

    logic [15:0] elapsed;
    logic [3:0]  next;
    logic        adapt_timeout;

    always_comb begin
        next          = state;
        adapt_timeout = 1'b0;
        case (state)
            RESET:     next = PRECHARGE;
            PRECHARGE: if (elapsed + 16'd1 >= t_precharge) next = CAL;
            CAL:       if (cal_done) next = (cal_fail != 3'd0) ? FAIL : SETTLE;
            SETTLE:    if (elapsed + 16'd1 >= t_settle) next = ADAPT;
            ADAPT:
                if (converged)
                    next = TRACK;
                else if (elapsed + 16'd1 >= t_adapt) begin
                    next          = FAIL;
                    adapt_timeout = 1'b1;
                end
            TRACK:     next = TRACK;
            default:   next = FAIL;
        endcase
        if (start)
            next = PRECHARGE;
        else if (override)
            next = state;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= RESET;
            elapsed    <= '0;
            mute       <= 1'b1;
            precharge  <= 1'b0;
            cal_clear  <= 1'b0;
            cal_start  <= 1'b0;
            adapt_init <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            cal_clear  <= 1'b0;
            cal_start  <= 1'b0;
            adapt_init <= 1'b0;

            if (start || next != state) begin
                elapsed    <= '0;
                cal_start  <= (next == CAL);
                cal_clear  <= (next == PRECHARGE);
                adapt_init <= (next == PRECHARGE);
            end else if (!override && elapsed != 16'hFFFF)
                elapsed <= elapsed + 16'd1;

            if (start)
                timeout <= 1'b0;
            else if (!override && adapt_timeout)
                timeout <= 1'b1;

            state     <= next;
            mute      <= (next != SETTLE) && (next != ADAPT) && (next != TRACK);
            precharge <= (next == PRECHARGE);
        end

    assign cal_run      = !override && (state == CAL);
    assign adapt_enable = !override && ((state == ADAPT) || (state == TRACK && track_enable));
    assign adapt_train  = (state == ADAPT);

endmodule
