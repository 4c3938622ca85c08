`timescale 1ns / 1ps

module agree_tb;

    logic clk = 1'b1;
    puf_model model (.clk(clk), .ch_en(32'd0), .chr_en(1'b0), .test(1'b0), .t(6'd0), .resp());

    string  params;
    string  devices;
    string  word;
    integer fd;
    integer stack;
    integer side;
    integer found;
    integer pair;
    real    shift;
    real    factor;
    real    w;
    real    l;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "agree_tb: no +params=");
        if (!$value$plusargs("devices=%s", devices)) $fatal(1, "agree_tb: no +devices=");
        model.load(params);
        model.nominal_die(1, 1.0);

        // every device of the die as ngspice drew it
        fd = $fopen(devices, "r");
        if (fd == 0) $fatal(1, "agree_tb: cannot open %s", devices);
        found = 0;
        while ($fscanf(fd, "%s %d %d %f %f %f %f", word, stack, side, shift, factor, w, l) == 7) begin
            if (word != "device" || stack < 0 || stack > 65 || side < 0 || side > 1)
                $fatal(1, "agree_tb: bad device line %s %0d %0d", word, stack, side);
            model.set_device(stack, side, shift, factor, w, l);
            found = found + 1;
        end
        $fclose(fd);
        if (found != 132) $fatal(1, "agree_tb: %0d devices, expected 132", found);

        model.evaluate();
        for (pair = 0; pair < 32; pair = pair + 1)
            $display("model %0d %.6e %.6e", pair, model.v1(pair), model.v2(pair));
        $display("model_replica %.6e", model.vrep);
        $finish;
    end

endmodule
