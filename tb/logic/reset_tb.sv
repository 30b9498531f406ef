// Reset test of clkgen from an all-unknown start: every output known by the second
// rising clock edge after RSTN falls, and known from then on through release and running.
`timescale 1ns/1ps

module reset_tb;

    parameter real CLOCK_NS = 31.25;
    parameter real RESET_NS = 7.0;
    parameter real CLOCK_START_NS = 20.0;
    parameter real RELEASE_NS = 10.25 * 31.25;
    parameter integer RUN_CYCLES = 40;
    parameter integer KNOWN_EDGES = 2;

    reg clk = 1'bx;
    reg rstn = 1'bx;
    wire [9:0] outputs;

    clkgen dut (
        .CLK(clk), .RSTN(rstn),
        .PHI1(outputs[0]), .PHI1D(outputs[1]), .PHI2(outputs[2]), .PHI2D(outputs[3]),
        .PHI1B(outputs[4]), .PHI1DB(outputs[5]), .PHI2B(outputs[6]), .PHI2DB(outputs[7]),
        .RST(outputs[8]), .RSTB(outputs[9])
    );

    initial begin
        string sdf;
        if (!$value$plusargs("sdf=%s", sdf)) begin
            $display("ERROR no +sdf= file given");
            $finish;
        end
        $sdf_annotate(sdf, dut);
    end

    // stimulus
    initial begin
        #(RESET_NS) rstn = 1'b0;
        #(RELEASE_NS - RESET_NS) rstn = 1'b1;
    end

    initial begin
        #(CLOCK_START_NS) clk = 1'b0;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    // known outputs
    integer edges = 0;
    integer known_edges = -1;
    reg [9:0] unknown = 10'b0;

    function automatic [9:0] unknown_bits(input [9:0] value);
        integer bit_index;
        for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1)
            unknown_bits[bit_index] = (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1);
    endfunction

    always @(posedge clk) begin
        if (rstn === 1'b0 || edges > 0) begin
            edges = edges + 1;
            if (known_edges < 0 && unknown_bits(outputs) == 10'b0)
                known_edges = edges - 1;
        end
    end

    always @(outputs or edges) begin
        if (edges >= KNOWN_EDGES) begin
            #0;
            unknown = unknown | unknown_bits(outputs);
        end
    end

    initial begin
        #(RELEASE_NS + RUN_CYCLES * CLOCK_NS);
        unknown = unknown | unknown_bits(outputs);
        if (known_edges < 0 || known_edges > KNOWN_EDGES) begin
            $display("FAIL outputs still unknown %b after %0d clock edges", unknown_bits(outputs), edges);
        end
        if (unknown != 10'b0)
            $display("FAIL outputs %b were unknown after clock edge %0d", unknown, KNOWN_EDGES);
        $display("RESULT known_edges %0d", known_edges);
        $display("RESULT unknown_outputs %0d", $countones(unknown));
        $finish;
    end

endmodule
