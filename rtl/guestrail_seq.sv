// -----------------------------------------------------------------------------
// guestrail_seq.sv  production-test sequencer
// -----------------------------------------------------------------------------

module guestrail_seq #(
    parameter int WAIT = 48                   // cycles at 1 MHz after each load edge
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic pg,
    input  logic uv,
    input  logic ov,
    output logic load_on,
    output logic so,
    output logic busy
);

    localparam int NBITS = 11;                // start, nine samples, pass

    typedef enum logic [2:0] {
        IDLE, SAMPLE_OFF, WAIT_ON, SAMPLE_ON, WAIT_OFF, SAMPLE_END, SHIFT
    } state_t;

    // reset: asserted asynchronously, released on the clock
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_ok = rst_sync[1];

    // two-flop synchronisers of the asynchronous inputs
    logic [3:0] sync1, sync2;
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) begin
            sync1 <= 4'b0;
            sync2 <= 4'b0;
        end else begin
            sync1 <= {test, pg, uv, ov};
            sync2 <= sync1;
        end
    wire test_s = sync2[3];
    wire [2:0] win_s = sync2[2:0];            // {pg, uv, ov}

    state_t      state;
    logic        test_d;
    logic [5:0]  count;
    logic [8:0]  samples;
    logic [NBITS-1:0] shreg;
    logic [3:0]  nleft;

    wire test_rise = test_s & ~test_d;
    wire good      = (win_s == 3'b100);        // PG high, UV and OV low

    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) begin
            state   <= IDLE;
            test_d  <= 1'b0;
            count   <= '0;
            samples <= '0;
            shreg   <= '0;
            nleft   <= '0;
            load_on <= 1'b0;
            so      <= 1'b0;
            busy    <= 1'b0;
        end else begin
            test_d <= test_s;
            case (state)
                IDLE: begin
                    so <= 1'b0;
                    if (test_rise) begin
                        busy  <= 1'b1;
                        state <= SAMPLE_OFF;
                    end
                end
                // The sample state is the last cycle of each wait, so the
                // count covers one cycle less than WAIT.
                SAMPLE_OFF: begin
                    samples[8:6] <= win_s;
                    load_on      <= 1'b1;
                    count        <= 6'(WAIT - 2);
                    state        <= WAIT_ON;
                end
                WAIT_ON:
                    if (count == 0) state <= SAMPLE_ON;
                    else            count <= count - 6'd1;
                SAMPLE_ON: begin
                    samples[5:3] <= win_s;
                    load_on      <= 1'b0;
                    count        <= 6'(WAIT - 2);
                    state        <= WAIT_OFF;
                end
                WAIT_OFF:
                    if (count == 0) state <= SAMPLE_END;
                    else            count <= count - 6'd1;
                SAMPLE_END: begin
                    // start bit first, pass bit last; shifted out MSB first
                    shreg <= {1'b1, samples[8:3], win_s,
                              (samples[8:6] == 3'b100) & (samples[5:3] == 3'b100) & good};
                    nleft <= 4'(NBITS);
                    state <= SHIFT;
                end
                SHIFT:
                    if (nleft == 0) begin
                        so    <= 1'b0;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end else begin
                        so    <= shreg[NBITS-1];
                        shreg <= {shreg[NBITS-2:0], 1'b0};
                        nleft <= nleft - 4'd1;
                    end
                default: state <= IDLE;
            endcase
        end

endmodule
