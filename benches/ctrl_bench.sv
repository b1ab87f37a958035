// =============================================================================
// ctrl_bench.sv: ctrl driving the stage model, self-checking
// =============================================================================

`timescale 1ns/1ps

module ctrl_bench;

    localparam real PERIOD         = 1000.0;
    localparam real PHA            = 400.0;
    localparam real FIRST_RISE     = 600.0;
    localparam real TSCK_HALF      = 25.0;
    localparam real COL_DELAY      = 20.0;
    localparam real RESET_LEVEL    = 2.2;
    localparam real GAIN           = 4.0;
    localparam real GAIN_TOLERANCE = 0.02;
    localparam real HELD_TOLERANCE = 1e-6;
    localparam real END_TIME       = 53000.0;

    logic       rowclk;
    logic       en;
    logic       rst_n;
    logic       tsck;
    logic       tsi;
    logic       tld;
    logic       init;
    logic [3:0] trim;
    logic       rdy;
    logic       tso;
    real        col;
    real        outp;
    real        outn;
    real        vcm;

    int         failures;
    int         checks;
    int         held_misses;
    int         row;
    string      init_rises;
    string      init_falls;
    string      rdy_rises;
    string      rdy_falls;

    ctrl dut (
        .rowclk (rowclk),
        .en     (en),
        .rst_n  (rst_n),
        .tsck   (tsck),
        .tsi    (tsi),
        .tld    (tld),
        .init   (init),
        .trim   (trim),
        .rdy    (rdy),
        .tso    (tso)
    );

    zap_model model (
        .col    (col),
        .rowclk (rowclk),
        .en     (en),
        .init   (init),
        .gain   (1'b0),
        .outp   (outp),
        .outn   (outn)
    );

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Edges are kept as text to the picosecond and compared whole, so a
    // missing, extra or moved edge fails.
    function automatic string edge_list(input string seen);
        return {seen, $sformatf(" %0.3f", $realtime)};
    endfunction

    task automatic check_edges(input string name, input string seen, input string expected);
        check(name, seen == expected, $sformatf("edges at%s ns, expected%s ns", seen, expected));
    endtask

    // Signal differences cycle over three levels, one for each row.
    function automatic real row_difference(input int index);
        case (index % 3)
            0:       return 0.05;
            1:       return 0.15;
            default: return 0.30;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Row clock and column
    // ------------------------------------------------------------------------

    // COL sits at the reset level through PHR and steps to the signal level
    // 20 ns into PHA, after the model has stored the reset level.
    initial begin
        rowclk = 1'b0;
        col    = RESET_LEVEL;
        row    = 0;
        #(FIRST_RISE);
        forever begin
            rowclk = 1'b1;
            #(COL_DELAY);
            col = RESET_LEVEL - row_difference(row);
            #(PHA - COL_DELAY - 1.0);
            sample_row();
            #1.0;
            rowclk = 1'b0;
            col = RESET_LEVEL;
            row++;
            #(PERIOD - PHA);
        end
    end

    // end of PHA, 1 ns before the ADC samples
    task automatic sample_row();
        real difference;
        real expected;
        difference = outp - outn;
        expected = GAIN * row_difference(row);
        if (rdy)
            check($sformatf("rdy_row_valid_%0.1fus", ($realtime + 1.0) / 1000.0),
                difference > expected * (1.0 - GAIN_TOLERANCE)
                    && difference < expected * (1.0 + GAIN_TOLERANCE),
                $sformatf("output %0.4f V, expected %0.4f V", difference, expected));
        if (init)
            check($sformatf("held_row_%0.1fus", ($realtime + 1.0) / 1000.0),
                difference < HELD_TOLERANCE && difference > -HELD_TOLERANCE,
                $sformatf("output %0.4f V under INIT", difference));
    endtask

    // ------------------------------------------------------------------------
    // Edge records and the VCM hold
    // ------------------------------------------------------------------------

    always @(posedge init) if ($realtime > 0) init_rises = edge_list(init_rises);
    always @(negedge init) if ($realtime > 0) init_falls = edge_list(init_falls);
    always @(posedge rdy)  if ($realtime > 0) rdy_rises  = edge_list(rdy_rises);
    always @(negedge rdy)  if ($realtime > 0) rdy_falls  = edge_list(rdy_falls);

    initial begin
        held_misses = 0;
        #5.0;
        forever begin
            if (init === 1'b1 && (outp - vcm > HELD_TOLERANCE || vcm - outp > HELD_TOLERANCE
                    || outn - vcm > HELD_TOLERANCE || vcm - outn > HELD_TOLERANCE))
                held_misses++;
            #10.0;
        end
    end

    // ------------------------------------------------------------------------
    // Trim chain
    // ------------------------------------------------------------------------

    task automatic shift_bit(input logic value);
        tsi = value;
        #(TSCK_HALF);
        tsck = 1'b1;
        #(TSCK_HALF);
        tsck = 1'b0;
    endtask

    task automatic shift_code(input logic [3:0] code);
        for (int bit_index = 3; bit_index >= 0; bit_index--)
            shift_bit(code[bit_index]);
    endtask

    task automatic load();
        #(TSCK_HALF);
        tld = 1'b1;
        #(TSCK_HALF);
        tld = 1'b0;
    endtask

    task automatic shift_and_load(input string name, input logic [3:0] code);
        logic [3:0] previous;
        previous = trim;
        shift_code(code);
        check({name, "_holds_while_shifting"}, trim === previous,
            $sformatf("TRIM %b before the load", trim));
        load();
        check({name, "_loaded"}, trim === code, $sformatf("TRIM %b", trim));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        logic [3:0] readback;

        failures = 0;
        checks   = 0;
        if (!$value$plusargs("vcm=%f", vcm))
            $fatal(1, "ctrl_bench: +vcm= is missing");

        // reset, EN low
        rst_n = 1'b0;
        en    = 1'b0;
        tsck  = 1'b0;
        tsi   = 1'b0;
        tld   = 1'b0;
        #50.0;
        check("init_under_reset", init === 1'b1, $sformatf("INIT %b", init));
        check("rdy_under_reset", rdy === 1'b0, $sformatf("RDY %b", rdy));
        check("trim_reset_code_8", trim === 4'b1000, $sformatf("TRIM %b", trim));
        check("tso_reset", tso === 1'b1, $sformatf("TSO %b", tso));
        #10.0;
        rst_n = 1'b1;

        // trim codes before EN
        #40.0;
        shift_and_load("trim_0001", 4'b0001);
        check("tso_first_bit_of_0001", tso === 1'b0, $sformatf("TSO %b", tso));
        shift_and_load("trim_1000", 4'b1000);
        check("tso_first_bit_of_1000", tso === 1'b1, $sformatf("TSO %b", tso));
        shift_and_load("trim_0110", 4'b0110);
        check("init_with_en_low", init === 1'b1, $sformatf("INIT %b", init));

        // wake-up, EN just after a falling edge
        #(1001.0 - $realtime);
        en = 1'b1;
        #(2999.0 - $realtime);
        check("init_held_before_3us", init === 1'b1, $sformatf("INIT %b", init));
        #2.0;
        check("init_released_3us", init === 1'b0, $sformatf("INIT %b", init));

        // EN low for 100 ns inside PHR
        #(11050.0 - $realtime);
        en = 1'b0;
        #0.001;
        check("init_at_once_en_low_phr", init === 1'b1, $sformatf("INIT %b", init));
        #(11150.0 - $realtime);
        en = 1'b1;

        // EN low inside PHA
        #(20700.0 - $realtime);
        en = 1'b0;
        #0.001;
        check("init_at_once_en_low_pha", init === 1'b1, $sformatf("INIT %b", init));
        check("rdy_at_once_en_low_pha", rdy === 1'b0, $sformatf("RDY %b", rdy));
        #(20800.0 - $realtime);
        en = 1'b1;

        // EN low across a falling edge
        #(30950.0 - $realtime);
        en = 1'b0;
        #(31050.0 - $realtime);
        en = 1'b1;

        // EN back 1 ns before a falling edge, which counts as the first
        #(40500.0 - $realtime);
        en = 1'b0;
        #(40999.0 - $realtime);
        en = 1'b1;

        // readback at TSO, MSB first
        #(45000.0 - $realtime);
        shift_code(4'b1011);
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            readback[bit_index] = tso;
            shift_bit(1'b0);
        end
        check("tso_readback_1011", readback === 4'b1011, $sformatf("read %b", readback));
        check("trim_held_without_load", trim === 4'b0110, $sformatf("TRIM %b", trim));

        // RST_N with EN high
        #(50300.0 - $realtime);
        rst_n = 1'b0;
        #0.001;
        check("init_at_once_rst_n", init === 1'b1, $sformatf("INIT %b", init));
        check("trim_reset_after_load", trim === 4'b1000, $sformatf("TRIM %b", trim));
        check("tso_reset_after_shift", tso === 1'b1, $sformatf("TSO %b", tso));
        #(50400.0 - $realtime);
        rst_n = 1'b1;

        // edges of the whole run
        #(END_TIME - $realtime);
        check_edges("init_assertions", init_rises,
            " 11050.000 20700.000 30950.000 40500.000 50300.000");
        check_edges("init_releases", init_falls,
            " 3000.000 13000.000 22000.000 33000.000 42000.000 52000.000");
        check_edges("rdy_rises", rdy_rises,
            " 3600.000 13600.000 22600.000 33600.000 42600.000 52600.000");
        check_edges("rdy_falls", rdy_falls,
            " 11050.000 20700.000 30950.000 40500.000 50300.000");
        check("output_held_at_vcm_under_init", held_misses == 0,
            $sformatf("%0d samples away from VCM", held_misses));

        $display("ctrl bench: %0d checks, %0d rows", checks, row);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
