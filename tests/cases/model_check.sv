// =============================================================================
// model_check.sv: known-answer runs of zap_model
// =============================================================================

`timescale 1ns/1ps

module model_check;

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

    // power-down, early wake, rows of 0.4 V in gain 4 and gain 1, INIT again
    // The last row turns GAIN low in the middle of PHA, which must not apply
    // before the next PHA.
    initial begin
        col    = 1.9;
        rowclk = 1'b0;
        en     = 1'b0;
        init   = 1'b1;
        gain   = 1'b0;
        #500  $display("powered_down %.6f %.6f", outp, outn);
        #500  en = 1'b1;
        #200  init = 1'b0;
        #200  $display("early %.6f %.6f", outp, outn);
        #2200 rowclk = 1'b1;
        #20   col = 1.5;
        #10   $display("edge %.6f", outp - outn);
        #369  $display("settled %.6f %.6f", outp - outn, (outp + outn) / 2.0);
        #1    rowclk = 1'b0;
        col = 1.9;
        #100  gain = 1'b1;
        #500  rowclk = 1'b1;
        #20   col = 1.5;
        #379  $display("settled_high %.6f %.6f", outp - outn, (outp + outn) / 2.0);
        #1    rowclk = 1'b0;
        col = 1.9;
        #600  rowclk = 1'b1;
        #20   col = 1.5;
        #80   gain = 1'b0;
        #299  $display("held_setting %.6f", outp - outn);
        #1    rowclk = 1'b0;
        col = 1.9;
        #100  init = 1'b1;
        #1    $display("initialised %.6f %.6f", outp, outn);
        $finish;
    end

endmodule
