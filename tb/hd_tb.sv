`timescale 1ns / 1ps

module hd_tb;


    logic clk = 1'b1;
    puf_model model (.clk(clk), .ch_en(32'd0), .chr_en(1'b0), .test(1'b0), .t(6'd0), .resp());

    string  params;
    integer dies;
    integer seed;
    integer die;
    integer code;
    integer pair;
    logic [31:0] response;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "hd_tb: no +params=");
        if (!$value$plusargs("dies=%d", dies)) $fatal(1, "hd_tb: no +dies=");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "hd_tb: no +seed=");
        model.load(params);
        for (die = 0; die < dies; die = die + 1) begin
            model.new_die(seed + 7 * die, 1.0);
            code = model.search();
            for (pair = 0; pair < 32; pair = pair + 1)
                response[pair] = model.decide(model.v1(pair) - model.v2(pair), code, 0);
            $display("die %0d code %0d vos_mv %.3f vrep_mv %.2f response %b", die, code, model.vos * 1e3, model.vrep * 1e3, response);
        end
        $finish;
    end

endmodule
