`timescale 1ns / 1ps

module model_enrol_tb;

    localparam integer MAX_DIES = 1000;
    localparam integer CONDITIONS = 9;
    localparam integer MARGIN = 7;

    logic clk = 1'b1;
    puf_model model (.clk(clk), .ch_en(32'd0), .chr_en(1'b0), .test(1'b0), .t(6'd0), .resp());

    string  params [0:CONDITIONS-1];
    string  name;
    string  path;
    integer dies;
    integer seed;
    integer enrol;
    integer condition;
    integer die;
    integer pair;
    integer masked;
    integer flips;
    integer code [0:MAX_DIES-1];
    logic [31:0] mask [0:MAX_DIES-1];
    logic [31:0] reference [0:MAX_DIES-1];
    logic [31:0] flipped [0:MAX_DIES-1];
    logic high;
    logic low;
    logic answer;

    function automatic real difference(input integer which);
        difference = model.v1(which) - model.v2(which);
    endfunction

    initial begin
        if (!$value$plusargs("dies=%d", dies) || dies > MAX_DIES) $fatal(1, "model_enrol_tb: +dies= missing or over %0d", MAX_DIES);
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model_enrol_tb: no +seed=");
        if (!$value$plusargs("enrol=%d", enrol)) $fatal(1, "model_enrol_tb: no +enrol=");
        for (condition = 0; condition < CONDITIONS; condition = condition + 1) begin
            $sformat(name, "params%0d=%%s", condition);
            if (!$value$plusargs(name, path)) $fatal(1, "model_enrol_tb: no +params%0d=", condition);
            params[condition] = path;
        end
        model.replica_read = 1'b0;

        // trim and enrol at the enrolment condition: code + 7 and code - 7 disagreeing mask the pair
        model.load(params[enrol]);
        for (die = 0; die < dies; die = die + 1) begin
            model.new_die(seed + 7 * die, 1.0);
            code[die] = model.search();
            flipped[die] = 32'd0;
            if (code[die] - MARGIN < 0 || code[die] + MARGIN > 63) begin
                mask[die] = 32'hffff_ffff;
                reference[die] = 32'd0;
            end else
                for (pair = 0; pair < 32; pair = pair + 1) begin
                    high = model.decide(difference(pair), code[die] + MARGIN, 0);
                    low = model.decide(difference(pair), code[die] - MARGIN, 0);
                    mask[die][pair] = high != low;
                    reference[die][pair] = high;
                end
        end

        // reads at the code at every condition, the enrolment one too
        for (condition = 0; condition < CONDITIONS; condition = condition + 1) begin
            model.load(params[condition]);
            for (die = 0; die < dies; die = die + 1) begin
                model.new_die(seed + 7 * die, 1.0);
                model.reseed_noise(seed + 7 * die + 104729 * (condition + 1));
                for (pair = 0; pair < 32; pair = pair + 1) begin
                    answer = model.decide(difference(pair), code[die], 0);
                    if (!mask[die][pair] && answer != reference[die][pair]) flipped[die][pair] = 1'b1;
                end
            end
            $display("condition %0d %.3g V %.3g C read", condition, model.vdd, model.temp);
        end

        for (die = 0; die < dies; die = die + 1) begin
            masked = 0;
            flips = 0;
            for (pair = 0; pair < 32; pair = pair + 1) begin
                masked = masked + mask[die][pair];
                flips = flips + flipped[die][pair];
            end
            $display("die %0d code %0d masked %0d flips %0d mask %b flipped %b", die, code[die], masked, flips, mask[die], flipped[die]);
        end
        $finish;
    end

endmodule
