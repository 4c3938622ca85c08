// d_cosim steps Icarus in the top module's time unit: 1 ps keeps every output on time
`timescale 1ps / 1ps

// the host acts on clk falling, as the select register does, so every input is steady a half
// cycle before the edge that takes it
module chip_host (
    input  logic        clk,
    input  logic        resp_q,
    input  logic        trim_done,
    input  logic [5:0]  trim_code,
    input  logic        sat,
    output logic        rst_n,
    output logic        trim_start,
    output logic        trim_load,
    output logic [5:0]  trim_in,
    output logic [1:0]  margin,
    output logic [31:0] chal
);

    localparam int PAIRS = 32;
    localparam int TRIM_LIMIT = 60;

    logic [5:0] kept;
    int         waited;

    // a read taken on clk falling reaches resp_q three falling edges after its challenge
    task automatic read_pairs(input logic [1:0] mode);
        margin <= mode;
        chal   <= 32'd0;
        repeat (2) @(negedge clk);
        for (int cycle = 0; cycle < PAIRS + 3; cycle++) begin
            if (cycle >= 3) begin
                case (mode)
                    2'b01:   $display("host plus %0d %0d", cycle - 3, resp_q);
                    2'b10:   $display("host minus %0d %0d", cycle - 3, resp_q);
                    default: $display("host read %0d %0d", cycle - 3, resp_q);
                endcase
                if (sat)
                    $display("host sat %0d", cycle - 3);
            end
            chal <= (cycle < PAIRS) ? (32'd1 << cycle) : 32'd0;
            @(negedge clk);
        end
        $fflush();
    endtask

    initial begin
        rst_n      = 1'b0;
        trim_start = 1'b0;
        trim_load  = 1'b0;
        trim_in    = 6'd0;
        margin     = 2'b00;
        chal       = 32'd0;
        kept       = 6'd0;

        // reset, then the search
        repeat (2) @(negedge clk);
        rst_n <= 1'b1;
        @(negedge clk);
        trim_start <= 1'b1;
        @(negedge clk);
        trim_start <= 1'b0;
        repeat (2) @(negedge clk);
        waited = 0;
        while (!trim_done && waited < TRIM_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        if (!trim_done)
            $display("host fail trim_done never rose");
        kept = trim_code;
        $display("host code %0d", kept);
        $fflush();

        // enrolment at code + 7 and code - 7
        read_pairs(2'b01);
        read_pairs(2'b10);

        // power-down: the code is lost and the host loads its own copy
        margin <= 2'b00;
        rst_n  <= 1'b0;
        @(negedge clk);
        rst_n <= 1'b1;
        @(negedge clk);
        trim_load <= 1'b1;
        trim_in   <= kept;
        @(negedge clk);
        trim_load <= 1'b0;
        @(negedge clk);
        if (trim_code != kept)
            $display("host fail code %0d after load, not %0d", trim_code, kept);
        $display("host loaded %0d", trim_code);

        read_pairs(2'b00);
        $display("host end");
        $fflush();
    end

endmodule

// d_cosim on Icarus garbles ports wider than 32 bits; the first node of a list lands on the top bit.
// the wrapper hands out the registered select and test: the deck forms sel & clk and test & clk with
// kit and2 cells on the macro's clock, as the flow builds them, so the lines follow the clock pin
module chip_cosim (
    input  logic [1:0]  pins_in,
    output logic [31:0] sel_out,
    output logic [6:0]  analog_out
);

    logic        clk;
    logic        resp;
    logic        rst_n;
    logic        trim_start;
    logic        trim_load;
    logic [5:0]  trim_in;
    logic [1:0]  margin;
    logic [31:0] chal;
    logic        resp_q;
    logic        trim_done;
    logic [5:0]  trim_code;
    logic        err;
    logic        sat;
    logic [31:0] ch_en;
    logic        chr_en;
    logic        test;
    logic [5:0]  t;

    assign clk  = pins_in[1];
    assign resp = pins_in[0];

    genvar k;
    generate
        for (k = 0; k < 32; k = k + 1) begin : lines
            assign sel_out[31 - k] = control.sel[k];
        end
        for (k = 0; k < 6; k = k + 1) begin : codes
            assign analog_out[5 - k] = t[k];
        end
    endgenerate
    assign analog_out[6] = control.test;

    chip_host host (
        .clk        (clk),
        .resp_q     (resp_q),
        .trim_done  (trim_done),
        .trim_code  (trim_code),
        .sat        (sat),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .trim_load  (trim_load),
        .trim_in    (trim_in),
        .margin     (margin),
        .chal       (chal)
    );

    puf_ctrl control (
        .clk        (clk),
        .rst_n      (rst_n),
        .chal       (chal),
        .trim_start (trim_start),
        .margin     (margin),
        .trim_load  (trim_load),
        .trim_in    (trim_in),
        .resp       (resp),
        .resp_q     (resp_q),
        .trim_done  (trim_done),
        .trim_code  (trim_code),
        .err        (err),
        .sat        (sat),
        .ch_en      (ch_en),
        .chr_en     (chr_en),
        .test       (test),
        .t          (t)
    );

endmodule
