`timescale 1ns/1ps

module gatxo_cal #(
    parameter int W = 8192,
    parameter int MIN_CODE = 16,
    parameter int TRIP_TIMEOUT = 2**15,
    parameter int CONFIRM = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       det,
    output logic [4:0] code,
    output logic       det_en,
    output logic       valid,
    output logic       done
);

    localparam int COUNT_LIMIT = (W > TRIP_TIMEOUT) ? W : TRIP_TIMEOUT;
    localparam int COUNT_BITS = $clog2(COUNT_LIMIT + 1);
    localparam int CONFIRM_BITS = $clog2(CONFIRM + 1);

    typedef enum logic [1:0] {
        WAIT_TRIP = 2'd0,
        SETTLE    = 2'd1,
        FINISHED  = 2'd2
    } state_t;

    logic [1:0]              reset_sync;
    logic                    reset_n;
    logic                    gate_enable;
    logic                    gated_clk;
    logic [1:0]              det_sync;
    logic                    det_seen;
    state_t                  state;
    logic [COUNT_BITS-1:0]   count;
    logic [CONFIRM_BITS-1:0] confirm_count;
    logic                    timeout_armed;
    logic                    timeout;

    // reset synchroniser, free-running clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // clock gate
    // The latch is transparent only while clk is low, so done (which changes
    // on a rising edge) reaches the AND gate while both of its inputs are low.
    always_latch
        if (!clk)
            gate_enable <= !done;

    assign gated_clk = clk & gate_enable;

    // det synchroniser
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n)
            det_sync <= 2'b00;
        else
            det_sync <= {det_sync[0], det};

    assign det_seen = det_sync[1];

    // first-trip timeout
    // The timeout needs the count at TRIP_TIMEOUT - 2 and then at TRIP_TIMEOUT - 1 on the next
    // cycle. A runt clock pulse at a carry can load part of the counter and jump it straight to
    // the terminal value, which then only wraps the count and restarts the wait.
    assign timeout = timeout_armed && count == TRIP_TIMEOUT - 1;

    // search
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= WAIT_TRIP;
            count         <= '0;
            timeout_armed <= 1'b0;
            confirm_count <= '0;
            code          <= 5'd31;
            det_en        <= 1'b1;
            valid         <= 1'b0;
            done          <= 1'b0;
        end else begin
            case (state)
                // Only the two counters and the timeout's arming bit move here.
                // A runt clock pulse then loads every other register with its own value.
                WAIT_TRIP: begin
                    count <= (count >= TRIP_TIMEOUT - 1) ? '0 : count + 1'b1;
                    timeout_armed <= (count == TRIP_TIMEOUT - 2);

                    if (confirm_count >= CONFIRM)
                        confirm_count <= '0;
                    else if (confirm_count != 0)
                        confirm_count <= confirm_count + 1'b1;
                    else if (det_seen)
                        confirm_count <= 1;

                    if (confirm_count >= CONFIRM && det_seen) begin
                        valid <= 1'b1;
                        count <= '0;
                        if (code > MIN_CODE) begin
                            code  <= code - 1'b1;
                            state <= SETTLE;
                        end else begin
                            det_en <= 1'b0;
                            done   <= 1'b1;
                            state  <= FINISHED;
                        end
                    end else if (timeout) begin
                        // end low, to keep the latched current within the supply limit
                        code   <= 5'(MIN_CODE);
                        valid  <= 1'b1;
                        det_en <= 1'b0;
                        done   <= 1'b1;
                        state  <= FINISHED;
                    end
                end

                SETTLE: begin
                    count <= count + 1'b1;

                    if (count >= W - 1) begin
                        count <= '0;
                        if (det_seen && code > MIN_CODE) begin
                            code <= code - 1'b1;
                        end else begin
                            det_en <= 1'b0;
                            done   <= 1'b1;
                            state  <= FINISHED;
                        end
                    end
                end

                FINISHED: ;

                default: begin
                    det_en <= 1'b0;
                    done   <= 1'b1;
                    state  <= FINISHED;
                end
            endcase
        end
    end

endmodule
