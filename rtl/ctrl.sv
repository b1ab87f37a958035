// =============================================================================
// ctrl.sv: wake-up sequence, row flag and trim register
// =============================================================================

module ctrl (
    input  logic       rowclk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       tsck,
    input  logic       tsi,
    input  logic       tld,
    output logic       init,
    output logic [3:0] trim,
    output logic       rdy,
    output logic       tso
);

    localparam logic [3:0] RESET_CODE = 4'b1000;

    logic       awake_n;
    logic       enable_meta;
    logic       enable_sync;
    logic [3:0] shift;

    // wake-up clear
    // EN low clears the synchroniser and RDY asynchronously, so INIT is
    // asserted at once. Only the release is timed by ROWCLK.
    assign awake_n = en & rst_n;

    // EN synchroniser, falling ROWCLK
    always_ff @(negedge rowclk or negedge awake_n) begin
        if (!awake_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    assign init = ~enable_sync;

    // row flag, rising ROWCLK
    // RDY moves at the start of PHA, so it is steady when the ADC samples at
    // the end of PHA.
    always_ff @(posedge rowclk or negedge awake_n) begin
        if (!awake_n)
            rdy <= 1'b0;
        else
            rdy <= enable_sync;
    end

    // trim chain, MSB first
    always_ff @(posedge tsck or negedge rst_n) begin
        if (!rst_n)
            shift <= RESET_CODE;
        else
            shift <= {shift[2:0], tsi};
    end

    assign tso = shift[3];

    // trim register, rising TLD
    always_ff @(posedge tld or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else
            trim <= shift;
    end

endmodule
