// Training sequencer: precharge, offset calibration, settling, adaptation, then tracking.
// Every state but track ends on a word count, and a calibration failure or an adaptation that
// does not converge within t_adapt words ends in the fail state with the front end muted.
// Precharge is driven only on the pass that follows reset. A restart by start runs the same
// states with the front end muted and the coupling capacitor left alone. Nothing advances
// while override is set.
module rx_train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        override,
    input  logic        track_enable,
    input  logic [15:0] t_precharge,
    input  logic [15:0] t_settle,
    input  logic [15:0] t_adapt,
    input  logic        code_primed,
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
    logic        first_pass, restart;

    // A start during the precharge after reset reloads the start values but keeps the count, so
    // the capacitor always gets its full t_precharge words.
    assign restart = start && !(first_pass && state == PRECHARGE);

    always_comb begin
        next          = state;
        adapt_timeout = 1'b0;
        case (state)
            RESET:     next = PRECHARGE;
            PRECHARGE: if (elapsed + 16'd1 >= t_precharge && code_primed) next = CAL;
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
        if (restart)
            next = PRECHARGE;
        else if (override)
            next = state;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= RESET;
            first_pass <= 1'b1;
            elapsed    <= '0;
            mute       <= 1'b1;
            precharge  <= 1'b0;
            cal_clear  <= 1'b0;
            cal_start  <= 1'b0;
            adapt_init <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            // every start reloads the start values, one inside the precharge after reset too
            cal_clear  <= start || (next != state && next == PRECHARGE);
            adapt_init <= start || (next != state && next == PRECHARGE);
            cal_start  <= (restart || next != state) && next == CAL;

            if (restart || next != state)
                elapsed <= '0;
            else if (!override && elapsed != 16'hFFFF)
                elapsed <= elapsed + 16'd1;

            if (start)
                timeout <= 1'b0;
            else if (!override && adapt_timeout)
                timeout <= 1'b1;

            if (state == PRECHARGE && next != PRECHARGE)
                first_pass <= 1'b0;

            state     <= next;
            mute      <= (next != SETTLE) && (next != ADAPT) && (next != TRACK);
            precharge <= (next == PRECHARGE) && first_pass;
        end

    assign cal_run      = !override && (state == CAL);
    assign adapt_enable = !override && ((state == ADAPT) || (state == TRACK && track_enable));
    assign adapt_train  = (state == ADAPT);

endmodule
