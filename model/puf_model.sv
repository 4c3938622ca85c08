`timescale 1ns / 1ps

// Real-number model of sawgrass-key at one corner, supply and temperature, with the parameters that
// tb/model_params.py writes from block simulations there (load task).
//
// Device (diode-connected sg13_lv_nmos, bulk at ground), drawn parameters delvto, factuo, w, l:
//     Vs = S(Vg - e, ln I - ln factuo),   e = delvto + SW (w - W) + SL (l - L)
// where S is the simulated source voltage of the nominal device against gate voltage and log current,
// interpolated bilinearly, and SW, SL are simulated equivalent gate shifts per metre.
// Cell on a line at VDD:   x = S1(VDD - e1, u - ln f1),   V(u) = S2(x - e2, u - ln f2),   u = ln I
// Bus from the flush (V = 0) over the evaluation T:   C(V) dV/dt = I - Ileak(V),
// integrated in u from V(u0) = 0 downwards: dt = C(V) dV / (I - Ileak(V)).
// Replica: two stacks on vrep and both buses, Crep(V) dV/dt = I1(V) + I2(V) - 2 Ileak(V).
// Comparator: r = 1 when V1 - V2 + n > vos + STEP (code - 31.5 - th / 2), n gaussian with the
// simulated rms noise, vos = threshold at code 31.5 plus the input pair's kit mismatch.
//
// Valid within the table (gate 0.2 to 1.4 V, 1 pA to 100 uA), for a cell charging a flushed bus with
// its line at VDD: quasi-static cells (the x node and the line's edge are not modelled, both under a
// nanosecond of a 50 ns evaluation), a bus capacitance taken at the common voltage of both buses, the
// replica gates' resistance neglected. The comparator's offset and step are those at the replica
// level of the condition, and do not follow a pair's own common mode.

module puf_model #(
    parameter real NOISE = -1.0      // rms input noise, V; negative: the simulated figure
) (
    input  logic        clk,
    input  logic [31:0] ch_en,
    input  logic        chr_en,
    input  logic        test,
    input  logic [5:0]  t,
    output logic        resp
);

    localparam integer TABLE = 4096;
    localparam integer POINTS = 64;
    localparam integer CELLS = 66;        // a0..a31, b0..b31, replica 1 and 2
    localparam real    DU = 0.1;          // integration step in ln I: 0.06 mV from 0.05's reads
    localparam real    DV = 0.005;        // replica step in V

    // parameters of the condition
    real    vdd, temp;
    real    w_nom [0:1];
    real    l_nom [0:1];
    real    sigma_delvto, sigma_factuo, sigma_dw, sigma_dl;
    integer nvg, nu;
    real    vg0, dvg, u0, du_table;
    real    source [0:2*TABLE-1];
    real    shift_w, shift_l;
    integer nb;
    real    vb0, dvb;
    real    c_bus [0:POINTS-1];
    real    i_leak [0:POINTS-1];
    real    c_rep [0:POINTS-1];
    real    t_eval;
    logic   decisions;
    real    offset0, step, noise_rms, sigma_vos;
    logic   loaded = 1'b0;

    // the die
    real    delvto [0:CELLS-1][0:1];
    real    factuo [0:CELLS-1][0:1];
    real    width  [0:CELLS-1][0:1];
    real    length [0:CELLS-1][0:1];
    real    level  [0:CELLS-1];
    real    vos;
    real    vos_die;
    real    vrep;
    logic   replica_read = 1'b1;
    real    step_sign;
    integer draw_seed;
    integer noise_seed;
    integer k;

    logic [31:0] seen;
    logic        seen_replica;

    // parameter file
    task automatic want(input integer fd, input string word);
        string found;
        if ($fscanf(fd, "%s", found) != 1 || found != word)
            $fatal(1, "puf_model: parameter file: expected '%s', found '%s'", word, found);
    endtask

    function automatic real number(input integer fd);
        real value;
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "puf_model: parameter file: a number is missing");
        number = value;
    endfunction

    function automatic integer count(input integer fd);
        integer value;
        if ($fscanf(fd, "%d", value) != 1) $fatal(1, "puf_model: parameter file: a count is missing");
        count = value;
    endfunction

    task automatic load(input string path);
        integer fd;
        integer side;
        integer index;
        integer rows;
        integer columns;
        string  word;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "puf_model: cannot open %s", path);
        want(fd, "condition");
        vdd = number(fd);
        temp = number(fd);
        want(fd, "cell");
        for (side = 0; side < 2; side = side + 1) begin
            w_nom[side] = number(fd);
            l_nom[side] = number(fd);
        end
        want(fd, "mismatch");
        sigma_delvto = number(fd);
        sigma_factuo = number(fd);
        sigma_dw = number(fd);
        sigma_dl = number(fd);
        for (side = 0; side < 2; side = side + 1) begin
            want(fd, "table");
            rows = count(fd);
            columns = count(fd);
            vg0 = number(fd);
            dvg = number(fd);
            u0 = number(fd);
            du_table = number(fd);
            if (rows * columns > TABLE) $fatal(1, "puf_model: table of %0d points", rows * columns);
            nvg = rows;
            nu = columns;
            for (index = 0; index < rows * columns; index = index + 1)
                source[side * TABLE + index] = number(fd);
        end
        want(fd, "shift");
        shift_w = number(fd);
        shift_l = number(fd);
        want(fd, "bus");
        nb = count(fd);
        vb0 = number(fd);
        dvb = number(fd);
        if (nb > POINTS || nb < 2) $fatal(1, "puf_model: bus of %0d points", nb);
        for (index = 0; index < nb; index = index + 1) begin
            c_bus[index] = number(fd);
            i_leak[index] = number(fd);
            c_rep[index] = number(fd);
        end
        want(fd, "timing");
        t_eval = number(fd);
        want(fd, "comparator");
        if ($fscanf(fd, "%s", word) != 1) $fatal(1, "puf_model: parameter file ends in the comparator");
        decisions = (word != "none");
        if (decisions) begin
            offset0 = word.atoreal();
            step = number(fd);
            noise_rms = number(fd);
            sigma_vos = number(fd);
        end
        want(fd, "end");
        $fclose(fd);
        loaded = 1'b1;
    endtask

    // nominal device: source voltage at gate vg and log current u
    function automatic real device(input integer side, input real vg, input real u);
        real    x;
        real    y;
        integer i;
        integer j;
        integer base;
        base = side * TABLE;
        x = (vg - vg0) / dvg;
        y = (u - u0) / du_table;
        i = $rtoi(x);
        j = $rtoi(y);
        if (x < 0.0) i = 0;
        if (i > nvg - 2) i = nvg - 2;
        if (y < 0.0) j = 0;
        if (j > nu - 2) j = nu - 2;
        x = x - i;
        y = y - j;
        device = (1.0 - y) * ((1.0 - x) * source[base + i + nvg * j] + x * source[base + i + 1 + nvg * j])
               + y * ((1.0 - x) * source[base + i + nvg * (j + 1)] + x * source[base + i + 1 + nvg * (j + 1)]);
    endfunction

    function automatic real gate_shift(input integer stack, input integer side);
        gate_shift = delvto[stack][side] + shift_w * (width[stack][side] - w_nom[side])
                   + shift_l * (length[stack][side] - l_nom[side]);
    endfunction

    // output of a cell carrying current exp(u)
    function automatic real cell_out(input integer stack, input real u);
        real x;
        x = device(0, vdd - gate_shift(stack, 0), u - $ln(factuo[stack][0]));
        cell_out = device(1, x - gate_shift(stack, 1), u - $ln(factuo[stack][1]));
    endfunction

    // bus properties at voltage v, linear between the simulated points
    function automatic real bus_value(input integer which, input real v);
        real    x;
        integer i;
        x = (v - vb0) / dvb;
        i = $rtoi(x);
        if (x < 0.0) i = 0;
        if (i > nb - 2) i = nb - 2;
        x = x - i;
        if (x < 0.0) x = 0.0;
        if (which == 0)
            bus_value = (1.0 - x) * c_bus[i] + x * c_bus[i + 1];
        else if (which == 1)
            bus_value = (1.0 - x) * i_leak[i] + x * i_leak[i + 1];
        else
            bus_value = (1.0 - x) * c_rep[i] + x * c_rep[i + 1];
    endfunction

    // log current of a cell at output v: cell_out falls with u
    function automatic real cell_current(input integer stack, input real v, input real guess);
        real low;
        real high;
        real middle;
        integer round;
        low = guess - 1.5;
        high = guess + 1.5;
        for (round = 0; round < 16; round = round + 1) begin
            middle = 0.5 * (low + high);
            if (cell_out(stack, middle) > v) low = middle;
            else high = middle;
        end
        cell_current = 0.5 * (low + high);
    endfunction

    // log current of a cell into the flushed bus, V = 0
    function automatic real start_current(input integer stack);
        real low;
        real high;
        real middle;
        integer round;
        low = u0;
        high = u0 + (nu - 1) * du_table;
        for (round = 0; round < 40; round = round + 1) begin
            middle = 0.5 * (low + high);
            if (cell_out(stack, middle) > 0.0) low = middle;
            else high = middle;
        end
        start_current = low;
    endfunction

    // one cell on its bus: the voltage at the sampling edge
    function automatic real read_cell(input integer stack);
        real u;
        real v;
        real v_next;
        real t;
        real dt;
        real current;
        real middle;
        u = start_current(stack);
        v = cell_out(stack, u);
        t = 0.0;
        read_cell = v;
        while (t < t_eval && u > u0) begin
            v_next = cell_out(stack, u - DU);
            middle = 0.5 * (v + v_next);
            current = $exp(u - 0.5 * DU) - bus_value(1, middle);
            if (current <= 0.0) begin
                // the leakage holds the bus
                read_cell = v;
                t = t_eval;
            end else begin
                dt = bus_value(0, middle) * (v_next - v) / current;
                if (t + dt >= t_eval) read_cell = v + (v_next - v) * (t_eval - t) / dt;
                else read_cell = v_next;
                t = t + dt;
                v = v_next;
                u = u - DU;
            end
        end
    endfunction

    // both replica stacks on vrep and the two buses: stepped in voltage
    function automatic real read_replica();
        real v;
        real dv;
        real t;
        real dt;
        real u1;
        real u2;
        real current;
        real middle;
        v = 0.0;
        t = 0.0;
        dv = DV;
        u1 = start_current(64);
        u2 = start_current(65);
        read_replica = 0.0;
        while (t < t_eval) begin
            middle = v + 0.5 * dv;
            u1 = cell_current(64, middle, u1);
            u2 = cell_current(65, middle, u2);
            current = $exp(u1) + $exp(u2) - 2.0 * bus_value(1, middle);
            if (current <= 0.0) begin
                t = t_eval;
            end else begin
                dt = bus_value(2, middle) * dv / current;
                if (t + dt >= t_eval) read_replica = v + dv * (t_eval - t) / dt;
                else read_replica = v + dv;
                t = t + dt;
                v = v + dv;
            end
        end
    endfunction

    // the die at the loaded condition; the replica level is a figure only, since the comparator's
    // parameters were simulated at the replica level of the condition
    task automatic evaluate();
        integer stack;
        if (!loaded) $fatal(1, "puf_model: no parameters loaded");
        for (stack = 0; stack < 64; stack = stack + 1)
            level[stack] = read_cell(stack);
        vrep = replica_read ? read_replica() : 0.0;
        vos = decisions ? offset0 + vos_die : 0.0;
    endtask

    function real draw(input real sigma);
        draw = sigma * $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    function real noise(input real sigma);
        noise = sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // one device of the die as the kit draws it
    task automatic draw_device(input integer stack, input integer side);
        real area;
        area = w_nom[side] * l_nom[side] * 1.0e12;
        delvto[stack][side] = draw(sigma_delvto / $sqrt(area));
        factuo[stack][side] = 1.0 + draw(sigma_factuo / $sqrt(area));
        width[stack][side] = w_nom[side] + draw(sigma_dw);
        length[stack][side] = l_nom[side] + draw(sigma_dl);
    endtask

    // a device of the die as ngspice drew it (the agree bench)
    task automatic set_device(input integer stack, input integer side, input real shift, input real factor,
                              input real w, input real l);
        delvto[stack][side] = shift;
        factuo[stack][side] = factor;
        width[stack][side] = w;
        length[stack][side] = l;
    endtask

    task automatic nominal_die(input integer seed, input real sign);
        integer stack;
        draw_seed = seed;
        noise_seed = seed + 7919;
        step_sign = sign;
        for (stack = 0; stack < CELLS; stack = stack + 1)
            for (k = 0; k < 2; k = k + 1) set_device(stack, k, 0.0, 1.0, w_nom[k], l_nom[k]);
        vos_die = 0.0;
        vos = decisions ? offset0 : 0.0;
    endtask

    task automatic new_die(input integer seed, input real sign);
        integer stack;
        if (!loaded) $fatal(1, "puf_model: no parameters loaded");
        nominal_die(seed, sign);
        for (stack = 0; stack < CELLS; stack = stack + 1)
            for (k = 0; k < 2; k = k + 1) draw_device(stack, k);
        vos_die = draw(sigma_vos);
        evaluate();
    endtask

    task automatic reseed_noise(input integer seed);
        noise_seed = seed;
    endtask

    task automatic set_offset(input real value);
        vos = value;
    endtask

    function automatic real v1(input integer pair);
        v1 = level[pair];
    endfunction

    function automatic real v2(input integer pair);
        v2 = level[32 + pair];
    endfunction

    // the sign of the step is the circuit's: the trim bench's threshold at codes 0 and 63
    function automatic real threshold(input integer code, input integer th);
        threshold = vos + step_sign * step * (code - 31.5 - 0.5 * th);
    endfunction

    function automatic real rms();
        rms = NOISE >= 0.0 ? NOISE : noise_rms;
    endfunction

    // one decision on a difference at a code
    function automatic logic decide(input real difference, input integer code, input integer th);
        if (!decisions) $fatal(1, "puf_model: the parameter file has no comparator");
        decide = (difference + noise(rms()) > threshold(code, th));
    endfunction

    // the search of trim_fsm without its clock, for benches of many dies: from the top bit, th on,
    // a bit stays on three answers of five
    function automatic integer search();
        integer trial;
        integer kept;
        integer position;
        integer read;
        integer ones;
        kept = 0;
        for (position = 5; position >= 0; position = position - 1) begin
            trial = kept | (1 << position);
            ones = 0;
            for (read = 0; read < 5; read = read + 1)
                ones = ones + decide(0.0, trial, 1);
            if (ones >= 3) kept = trial;
        end
        search = kept;
    endfunction

    initial begin
        resp = 1'b0;
        seen = 32'd0;
        seen_replica = 1'b0;
        step_sign = 1.0;
    end

    // lines that evaluated while clk was high
    always @(ch_en or chr_en) begin
        if (clk) begin
            seen = seen | ch_en;
            seen_replica = seen_replica | chr_en;
        end
    end

    // the latch decides on clk falling; the sr latch holds the answer
    always @(negedge clk) begin : decision
        real difference;
        integer hot;
        integer pair;
        hot = 0;
        pair = 0;
        for (k = 0; k < 32; k = k + 1)
            if (seen[k]) begin
                hot = hot + 1;
                pair = k;
            end
        // test mode: both inputs at vrep; a read with no line or two lines: flushed or fighting buses
        if (test || hot != 1) difference = 0.0;
        else difference = v1(pair) - v2(pair);
        if (loaded) resp <= #1 decide(difference, t, test);
        seen = 32'd0;
        seen_replica = 1'b0;
    end

endmodule
