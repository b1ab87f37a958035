// =============================================================================
// zap_replay.sv: zap_model driven by a transistor run's waveforms
// =============================================================================

`timescale 1ns/1ps

module zap_replay;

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

    string path;
    string header;
    int    file;
    int    fields;
    int    lines;
    real   threshold;
    real   time_ns;
    real   last_time;
    real   last_output;
    real   column_level;
    real   rowclk_level;
    real   en_level;
    real   init_level;
    real   gain_level;
    real   outp_level;
    real   outn_level;

    // stimulus table
    // Columns of the wrdata file: time, COL, ROWCLK, EN, INIT, GAIN, OUTP and
    // OUTN, in seconds and volts, with one header line. Logic inputs are
    // sliced at half of VDDD.
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "zap_replay: no +stimulus file");
        if (!$value$plusargs("threshold=%f", threshold))
            $fatal(1, "zap_replay: no +threshold level");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "zap_replay: cannot open %s", path);
        if ($fgets(header, file) == 0)
            $fatal(1, "zap_replay: %s is empty", path);

        col    = 0.0;
        rowclk = 1'b0;
        en     = 1'b0;
        init   = 1'b1;
        gain   = 1'b0;
        lines  = 0;
        last_time = -1.0;

        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %f %f %f %f %f %f %f\n", time_ns,
                column_level, rowclk_level, en_level, init_level, gain_level, outp_level,
                outn_level);
            if (fields == -1)
                break;
            if (fields != 8)
                $fatal(1, "zap_replay: line %0d of %s has %0d fields", lines + 2, path, fields);
            time_ns = time_ns * 1e9;
            if (time_ns < $realtime)
                $fatal(1, "zap_replay: time runs back at line %0d", lines + 2);
            #(time_ns - $realtime);

            // PHA ends at the last sample with ROWCLK still high
            if (rowclk && rowclk_level < threshold)
                $display("pha_end %.4f %.6f", last_time, last_output);

            en     = en_level > threshold;
            init   = init_level > threshold;
            gain   = gain_level > threshold;
            rowclk = rowclk_level > threshold;
            col    = column_level;
            last_time   = time_ns;
            last_output = outp - outn;
            lines = lines + 1;
        end
        if (lines < 2)
            $fatal(1, "zap_replay: %s holds no waveform", path);
        $display("replayed %0d samples", lines);
        $finish;
    end

endmodule
