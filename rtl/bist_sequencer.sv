// Self-test sequencer that steps the test load and counts out-of-window samples.
`timescale 1ns / 1ps

module bist_sequencer #(
    parameter int SETTLE_CYCLES = 80,     // divider settling after test_en
    parameter int HIGH_CYCLES   = 160,    // load_en high
    parameter int LOW_CYCLES    = 160     // load_en low again
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic above,
    input  logic below,
    output logic test_en,
    output logic load_en,
    output logic sdo,
    output logic done
);

    // STATES
    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        LOAD_HIGH,
        LOAD_LOW,
        SHIFT,
        FINISHED
    } state_t;

    state_t     state;
    logic [8:0] cycle;          // cycles spent in the current state
    logic [7:0] count;          // out-of-window samples, saturating
    logic       counting;       // the sample on above/below belongs to the window
    logic       start_last;
    logic       load_request;

    wire start_pulse = start && !start_last;
    wire in_window   = (state == LOAD_HIGH) || (state == LOAD_LOW);
    wire outside     = above || below;
    wire [8:0] frame = {count, count == 8'd0};

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            cycle      <= '0;
            start_last <= 1'b0;
            test_en    <= 1'b0;
            sdo        <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_last <= start;
            cycle      <= cycle + 9'd1;

            case (state)
                IDLE, FINISHED: begin
                    cycle <= '0;
                    if (start_pulse) begin
                        state   <= SETTLE;
                        test_en <= 1'b1;
                        sdo     <= 1'b0;
                        done    <= 1'b0;
                    end
                end

                SETTLE:
                    if (cycle == 9'(SETTLE_CYCLES - 1)) begin
                        state <= LOAD_HIGH;
                        cycle <= '0;
                    end

                LOAD_HIGH:
                    if (cycle == 9'(HIGH_CYCLES - 1)) begin
                        state <= LOAD_LOW;
                        cycle <= '0;
                    end

                LOAD_LOW:
                    if (cycle == 9'(LOW_CYCLES - 1)) begin
                        state <= SHIFT;
                        cycle <= '0;
                    end

                // The first SHIFT cycle takes the last window sample into the
                // count, so the frame goes out on the nine cycles after it.
                SHIFT: begin
                    if (cycle != 9'd0 && cycle <= 9'd9)
                        sdo <= frame[9 - cycle];
                    if (cycle == 9'd10) begin
                        state   <= FINISHED;
                        test_en <= 1'b0;
                        done    <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // COUNTER
    // above and below were resolved by the latches on the previous rising
    // edge, so the count lags the window by one cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            count    <= '0;
        end else begin
            counting <= in_window;
            if ((state == IDLE || state == FINISHED) && start_pulse)
                count <= '0;
            else if (counting && outside && count != 8'hff)
                count <= count + 8'd1;
        end
    end

    // LOAD LAUNCH
    // load_en is launched on the falling edge, so that the latches sample
    // the output half a period after each load edge.
    assign load_request = (state == LOAD_HIGH);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            load_en <= 1'b0;
        else
            load_en <= load_request;
    end

endmodule
