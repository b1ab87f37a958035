// =============================================================================
// ctrl_reset.sv: ctrl outputs known after RST_N, every input state
// =============================================================================

`timescale 1ns/1ps

module ctrl_reset;

    localparam int STATES = 32;
    localparam int OUTPUTS = 7;

    logic                rst_n;
    logic [STATES-1:0]   rowclk;
    logic [STATES-1:0]   en;
    logic [STATES-1:0]   tsck;
    logic [STATES-1:0]   tsi;
    logic [STATES-1:0]   tld;
    logic [OUTPUTS-1:0]  outputs [STATES];
    int                  unknowns;

    // one controller for each state of the other inputs
    // Every copy starts from power-up unknowns, so no state inherits a reset
    // from the one before.
    for (genvar state = 0; state < STATES; state++) begin : copy
        ctrl dut (
            .rowclk (rowclk[state]),
            .en     (en[state]),
            .rst_n  (rst_n),
            .tsck   (tsck[state]),
            .tsi    (tsi[state]),
            .tld    (tld[state]),
            .init   (outputs[state][0]),
            .trim   (outputs[state][4:1]),
            .rdy    (outputs[state][5]),
            .tso    (outputs[state][6])
        );
    end

    function automatic string output_name(input int index);
        case (index)
            0:       return "init";
            5:       return "rdy";
            6:       return "tso";
            default: return $sformatf("trim[%0d]", index - 1);
        endcase
    endfunction

    task automatic count_unknowns(input string phase);
        logic [OUTPUTS-1:0] word;
        // The word is copied out first, because Icarus misread a bit of an
        // array element selected by two variable indices.
        for (int state = 0; state < STATES; state++) begin
            word = outputs[state];
            for (int index = 0; index < OUTPUTS; index++)
                if ($isunknown(word[index])) begin
                    unknowns++;
                    $display("unknown %s %s with rowclk %b en %b tsck %b tsi %b tld %b",
                        output_name(index), phase, rowclk[state], en[state],
                        tsck[state], tsi[state], tld[state]);
                end
        end
    endtask

    initial begin
        unknowns = 0;

        // input states
        for (int state = 0; state < STATES; state++) begin
            rowclk[state] = state[0];
            en[state]     = state[1];
            tsck[state]   = state[2];
            tsi[state]    = state[3];
            tld[state]    = state[4];
        end

        // reset pulse
        rst_n = 1'b0;
        #100;
        count_unknowns("during RST_N");
        rst_n = 1'b1;
        #1;
        count_unknowns("after RST_N");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
