// =============================================================================
// zap_linearity.sv: full-scale sweep of zap_model, one level a row
// =============================================================================

`timescale 1ns/1ps

module zap_linearity;

    real  col;
    logic rowclk;
    logic en;
    logic init;
    real  outp;
    real  outn;

    zap_model model (
        .col    (col),
        .rowclk (rowclk),
        .en     (en),
        .init   (init),
        .outp   (outp),
        .outn   (outn)
    );

    int  levels;
    real full_scale;
    real reset_level;
    real step;

    // rows
    // EN at 1 us and INIT released at 3 us, as the controller drives them,
    // then one row per level: 600 ns of PHR at the reset level, and the
    // column step 20 ns into a 400 ns PHA. The output is read 1 ns before
    // ROWCLK falls.
    initial begin
        if (!$value$plusargs("levels=%d", levels) || levels < 2)
            $fatal(1, "zap_linearity: +levels must be 2 or more");
        if (!$value$plusargs("full_scale=%f", full_scale) || full_scale <= 0.0)
            $fatal(1, "zap_linearity: +full_scale must be positive");
        if (!$value$plusargs("reset=%f", reset_level))
            $fatal(1, "zap_linearity: no +reset level");

        col    = reset_level;
        rowclk = 1'b0;
        en     = 1'b0;
        init   = 1'b1;
        #1000 en = 1'b1;
        #2000 init = 1'b0;

        for (int i = 0; i < levels; i++) begin
            step = full_scale * i / (levels - 1);
            #600 rowclk = 1'b1;
            #20  col = reset_level - step;
            #379 $display("level %0d %.9f %.9f", i, step, outp - outn);
            #1   rowclk = 1'b0;
            col = reset_level;
        end
        $finish;
    end

endmodule
