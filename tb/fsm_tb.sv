`timescale 1ns / 1ps

module fsm_tb;

    localparam integer DIES = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] chal = 32'd0;
    logic        trim_start = 1'b0;
    logic [1:0]  margin = 2'b00;
    logic        trim_load = 1'b0;
    logic [5:0]  trim_in = 6'd0;
    logic        scripted = 1'b0;
    logic        answer = 1'b0;

    wire        resp_model;
    wire        resp = scripted ? answer : resp_model;
    wire        resp_q;
    wire        trim_done;
    wire [5:0]  trim_code;
    wire        err;
    wire        sat;
    wire [31:0] ch_en;
    wire        chr_en;
    wire        test;
    wire [5:0]  t;

    puf_ctrl dut (
        .clk(clk), .rst_n(rst_n), .chal(chal), .trim_start(trim_start), .margin(margin),
        .trim_load(trim_load), .trim_in(trim_in), .resp(resp), .resp_q(resp_q),
        .trim_done(trim_done), .trim_code(trim_code), .err(err), .sat(sat),
        .ch_en(ch_en), .chr_en(chr_en), .test(test), .t(t)
    );

    puf_model model (
        .clk(clk), .ch_en(ch_en), .chr_en(chr_en), .test(test), .t(t), .resp(resp_model)
    );

    // same die with 1 mV rms of noise, near a step
    puf_model #(.NOISE(1.0e-3)) noisy (
        .clk(clk), .ch_en(ch_en), .chr_en(chr_en), .test(test), .t(t), .resp()
    );

    always #50 clk = ~clk;

    integer failures = 0;
    integer checks = 0;
    real    step_sign = 1.0;
    string  params;
    integer die;
    integer code;
    integer ideal;
    integer cycles;
    integer pair;
    integer line_faults = 0;
    integer replica_pulses = 0;
    logic   answers [0:29];
    logic   first_read [0:31];
    logic   read_bit;

    task automatic check(input logic good, input string what);
        checks = checks + 1;
        if (!good) begin
            failures = failures + 1;
            $display("FAIL %s (t=%0t)", what, $time);
        end
    endtask

    // lines during the search: replica each cycle, no challenge line
    always @(posedge clk) begin
        #40;
        replica_pulses = replica_pulses + chr_en;
        if (dut.busy && test && (ch_en != 32'd0 || !chr_en)) line_faults = line_faults + 1;
        if (!test && chr_en) line_faults = line_faults + 1;
    end

    always @(negedge clk) begin
        #20;
        if (ch_en != 32'd0 || chr_en) line_faults = line_faults + 1;
    end

    // the code whose threshold is nearest zero, from the model's own offset and step
    function automatic integer best_code(input real vos, input real sign);
        real exact;
        exact = 31.5 - vos / (sign * model.step);
        best_code = (exact < 0.0) ? 0 : (exact > 63.0) ? 63 : $rtoi(exact + 0.5);
    endfunction

    task automatic host_cycle();
        @(posedge clk);
        #20;
    endtask

    // start on one edge, then count the edges until trim_done
    task automatic trim(output integer edges);
        host_cycle();
        trim_start = 1'b1;
        host_cycle();
        trim_start = 1'b0;
        edges = 1;
        while (!trim_done && edges < 100) begin
            host_cycle();
            edges = edges + 1;
        end
    endtask

    task automatic read(input integer which, output logic bit_read);
        host_cycle();
        chal = 32'd1 << which;
        host_cycle();
        chal = 32'd0;
        #20;
        check(ch_en == (32'd1 << which), "challenge line high with clk");
        @(negedge clk);
        #20;
        check(ch_en == 32'd0, "challenge line low with clk low");
        @(posedge clk);
        #1;
        bit_read = resp_q;
    endtask

    function automatic logic expected(input integer which, input integer at_code);
        expected = (model.v1(which) - model.v2(which)) > model.threshold(at_code, 0);
    endfunction

    function automatic logic clear_of_noise(input integer which, input integer at_code);
        real gap;
        gap = model.v1(which) - model.v2(which) - model.threshold(at_code, 0);
        clear_of_noise = (gap > 3.0e-3) || (gap < -3.0e-3);
    endfunction

    initial begin
        if ($value$plusargs("step_sign=%f", step_sign)) ;
        $display("step_sign = %0.1f", step_sign);
        if (!$value$plusargs("params=%s", params)) $fatal(1, "fsm_tb: no +params=");
        model.load(params);
        noisy.load(params);
        $display("model step_mv %0.4f noise_uv %0.1f", model.step * 1e3, model.rms() * 1e6);

        #230;
        rst_n = 1'b1;

        // search on several dies
        for (die = 1; die <= DIES; die = die + 1) begin
            model.new_die(die, step_sign);
            trim(cycles);
            code = trim_code;
            ideal = best_code(model.vos, step_sign);
            $display("die %0d vos_mv %0.2f code %0d ideal %0d edges %0d", die, model.vos * 1e3, code, ideal, cycles);
            check(code - ideal <= 1 && ideal - code <= 1, "search within one code of ideal");
            check(cycles == 32, "search takes 30 reads after one dropped");
            check(t == code, "dac gets the code after the search");
            @(negedge clk);
            #1;
            check(!test, "test low after the search");
        end
        check(line_faults == 0, "lines gated by clk and test");
        check(replica_pulses == DIES * 31, "replica evaluates each cycle of the search");

        // offsets on a decision level, with noise an order above the normal
        model.new_die(3, step_sign);
        for (die = 0; die < 6; die = die + 1) begin
            model.set_offset(step_sign * model.step * (die * 7 - 17 + 0.5));
            noisy.new_die(3, step_sign);
            noisy.set_offset(model.vos);
            force model.resp = noisy.resp;
            trim(cycles);
            release model.resp;
            ideal = best_code(model.vos, step_sign);
            $display("noisy offset_mv %0.3f code %0d ideal %0d", model.vos * 1e3, trim_code, ideal);
            check(trim_code - ideal <= 1 && ideal - trim_code <= 1, "noisy search within one code");
        end

        // 3 of 5 votes, minority answers moved around each bit
        for (die = 0; die < 2; die = die + 1) begin
            code = die ? 6'b010010 : 6'b101101;
            scripted = 1'b1;
            host_cycle();
            trim_start = 1'b1;
            host_cycle();
            trim_start = 1'b0;
            @(negedge clk);
            answer = die[0];
            for (cycles = 0; cycles < 30; cycles = cycles + 1) begin
                answers[cycles] = code[5 - cycles / 5];
                if (cycles % 5 == (cycles / 5) % 5 || cycles % 5 == (cycles / 5 + 2) % 5)
                    answers[cycles] = !code[5 - cycles / 5];
            end
            for (cycles = 0; cycles < 30; cycles = cycles + 1) begin
                @(negedge clk);
                answer = answers[cycles];
            end
            @(posedge clk);
            #1;
            check(trim_done && trim_code == code, "majority of five, two answers wrong");
            check(!dut.busy, "search over after 30 reads");
            scripted = 1'b0;
        end

        // a five-vote tie cannot happen; all five agreeing
        scripted = 1'b1;
        host_cycle();
        trim_start = 1'b1;
        host_cycle();
        trim_start = 1'b0;
        for (cycles = 0; cycles < 31; cycles = cycles + 1) begin
            @(negedge clk);
            answer = 1'b1;
        end
        @(posedge clk);
        #1;
        check(trim_code == 6'd63, "all ones keep every bit");
        scripted = 1'b0;

        // margins on a trimmed die
        model.new_die(5, step_sign);
        trim(cycles);
        code = trim_code;
        margin = 2'b01;
        host_cycle();
        check(t == code + 7 && !sat && !err, "margin 01 reads code + 7");
        margin = 2'b10;
        host_cycle();
        check(t == code - 7 && !sat && !err, "margin 10 reads code - 7");
        margin = 2'b11;
        host_cycle();
        check(t == code && err, "margin 11 reads the code, raises err");
        margin = 2'b00;
        host_cycle();
        check(t == code && !err, "margin 00 reads the code");

        // saturation at both rails
        trim_in = 6'd60;
        trim_load = 1'b1;
        host_cycle();
        trim_load = 1'b0;
        margin = 2'b01;
        host_cycle();
        check(t == 6'd63 && sat, "60 + 7 saturates at 63");
        trim_in = 6'd56;
        trim_load = 1'b1;
        host_cycle();
        trim_load = 1'b0;
        host_cycle();
        check(t == 6'd63 && !sat, "56 + 7 is 63 without sat");
        trim_in = 6'd3;
        trim_load = 1'b1;
        margin = 2'b10;
        host_cycle();
        trim_load = 1'b0;
        host_cycle();
        check(t == 6'd0 && sat, "3 - 7 saturates at 0");
        trim_in = 6'd7;
        trim_load = 1'b1;
        host_cycle();
        trim_load = 1'b0;
        host_cycle();
        check(t == 6'd0 && !sat, "7 - 7 is 0 without sat");
        margin = 2'b00;

        // reads, reset, restore
        model.new_die(9, step_sign);
        trim(cycles);
        code = trim_code;
        for (pair = 0; pair < 32; pair = pair + 1) begin
            read(pair, read_bit);
            first_read[pair] = read_bit;
            if (clear_of_noise(pair, code))
                check(read_bit == expected(pair, code), "read matches the pair's sign");
        end
        host_cycle();
        rst_n = 1'b0;
        #10;
        check(trim_code == 6'd0 && !trim_done && t == 6'd0 && !test, "reset clears the code");
        host_cycle();
        rst_n = 1'b1;
        trim_in = code;
        trim_load = 1'b1;
        host_cycle();
        trim_load = 1'b0;
        host_cycle();
        check(trim_code == code && trim_done && t == code, "stored code restored");
        for (pair = 0; pair < 32; pair = pair + 1) begin
            read(pair, read_bit);
            if (clear_of_noise(pair, code))
                check(read_bit == first_read[pair], "restored die reads the same");
        end

        // a load or start in the middle of a search is ignored
        host_cycle();
        trim_start = 1'b1;
        host_cycle();
        trim_start = 1'b0;
        repeat (10) host_cycle();
        trim_in = 6'd0;
        trim_load = 1'b1;
        trim_start = 1'b1;
        host_cycle();
        trim_load = 1'b0;
        trim_start = 1'b0;
        while (!trim_done) host_cycle();
        ideal = best_code(model.vos, step_sign);
        check(trim_code - ideal <= 1 && ideal - trim_code <= 1, "load during a search ignored");

        // challenges that are not one-hot
        line_faults = 0;
        host_cycle();
        chal = 32'h0000_0003;
        host_cycle();
        host_cycle();
        check(err && ch_en == 32'd0, "two bits: no pair, err");
        chal = 32'h8000_0001;
        host_cycle();
        host_cycle();
        check(err && ch_en == 32'd0, "far bits: no pair, err");
        chal = 32'hffff_ffff;
        host_cycle();
        host_cycle();
        check(err && ch_en == 32'd0, "all bits: no pair, err");
        chal = 32'd0;
        host_cycle();
        host_cycle();
        check(!err && ch_en == 32'd0, "no bit: idle, no err");
        chal = 32'h0001_0000;
        host_cycle();
        host_cycle();
        check(!err && ch_en == 32'h0001_0000, "one bit: its pair");
        chal = 32'd0;
        host_cycle();
        check(line_faults == 0, "lines low while clk low");

        // wrong sign: the search must run to a rail, so a bench with the sign reversed fails
        model.new_die(2, -step_sign);
        trim(cycles);
        $display("reversed sign: code %0d", trim_code);
        check(trim_code == 0 || trim_code == 63, "reversed sign runs to a rail");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #5ms;
        $display("watchdog: the bench ran past 5 ms");
        $fatal(1, "watchdog");
    end

endmodule
