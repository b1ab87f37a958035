// =============================================================================
// zap_linearity.sv: full-scale sweeps of zap_model in both gains
// =============================================================================

`timescale 1ns/1ps

module zap_linearity;

    real  col;
    logic rowclk;
    logic en;
    logic init;
    logic gain;
    real  outp;
    real  outn;

    zap_model model (
        .col    (col),
        .rowclk (rowclk),
        .en     (en),
        .init   (init),
        .gain   (gain),
        .outp   (outp),
        .outn   (outn)
    );

    int  levels;
    real full_scale_4;
    real full_scale_1;
    real reset_level;
    real step;

    // one row per level
    // 600 ns of PHR at the reset level with GAIN set 300 ns into it, and the
    // column step 20 ns into a 400 ns PHA. The output is read 1 ns before
    // ROWCLK falls.
    task automatic sweep(input logic setting, input int nominal, input real full_scale);
        for (int i = 0; i < levels; i++) begin
            step = full_scale * i / (levels - 1);
            #300 gain = setting;
            #300 rowclk = 1'b1;
            #20  col = reset_level - step;
            #379 $display("level %0d %0d %.9f %.9f", nominal, i, step, outp - outn);
            #1   rowclk = 1'b0;
            col = reset_level;
        end
    endtask

    // EN at 1 us and INIT released at 3 us, as the controller drives them,
    // then gain 4 and gain 1
    initial begin
        if (!$value$plusargs("levels=%d", levels) || levels < 2)
            $fatal(1, "zap_linearity: +levels must be 2 or more");
        if (!$value$plusargs("full_scale_4=%f", full_scale_4) || full_scale_4 <= 0.0
            || !$value$plusargs("full_scale_1=%f", full_scale_1) || full_scale_1 <= 0.0)
            $fatal(1, "zap_linearity: +full_scale_4 and +full_scale_1 must be positive");
        if (!$value$plusargs("reset=%f", reset_level))
            $fatal(1, "zap_linearity: no +reset level");

        col    = reset_level;
        rowclk = 1'b0;
        en     = 1'b0;
        init   = 1'b1;
        gain   = 1'b0;
        #1000 en = 1'b1;
        #2000 init = 1'b0;

        sweep(1'b0, 4, full_scale_4);
        sweep(1'b1, 1, full_scale_1);
        $finish;
    end

endmodule
