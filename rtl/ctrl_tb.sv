// ctrl_tb: the control logic against a model of the DAC and the filter, on the RTL and on its gates.
// A power-up test with EN low counts outputs that are X or Z. A walk over every code with EN low
// and high checks the level-shifter inputs, the I0 that the DAC makes of them and the implied f0.
// The figures are printed only at the end, so a run that stops early prints none.

`timescale 1ns/10ps

module ctrl_tb;

    // DAC law of ip/dac.spice: I0 = ILSB (36 + code), every unit off with ENH low
    localparam int FIXED_UNITS    = 36;
    localparam int REFERENCE_CODE = 32;
    localparam real TOLERANCE     = 1e-9;
    localparam int SHOWN          = 10;

    logic [5:0] trim;
    logic       enable;

    // outputs of each design, {ENOB, ENO, BB, B}
    wire [13:0] rtl_outputs;
    wire [13:0] gate_outputs;

    int failures        = 0;
    int unknown_outputs = 0;

    ctrl rtl (
        .TRIM(trim), .EN(enable),
        .B(rtl_outputs[5:0]), .BB(rtl_outputs[11:6]), .ENO(rtl_outputs[12]), .ENOB(rtl_outputs[13])
    );

    ctrl_gates gates (
        .TRIM(trim), .EN(enable),
        .B(gate_outputs[5:0]), .BB(gate_outputs[11:6]), .ENO(gate_outputs[12]), .ENOB(gate_outputs[13])
    );

    // I0 in ILSB from the shifter inputs; a bit whose pair is not complementary steers nothing
    function automatic real implied_i0(input logic [13:0] outputs);
        real units;
        units = 0.0;
        if (outputs[12] === 1'b1 && outputs[13] === 1'b0) begin
            units = FIXED_UNITS;
            for (int i = 0; i < 6; i++)
                if (outputs[i] === 1'b1 && outputs[6 + i] === 1'b0)
                    units = units + 2.0 ** i;
        end
        return units;
    endfunction

    // I0 in ILSB that the code asks for
    function automatic real expected_i0(input int code, input logic on);
        return on ? FIXED_UNITS + code : 0.0;
    endfunction

    // f0 against code 32, from f0 proportional to sqrt(I0)
    function automatic real f0_ratio(input real i0);
        return $sqrt(i0 / (FIXED_UNITS + REFERENCE_CODE));
    endfunction

    function automatic logic differs(input real value, input real expected);
        return value < expected - TOLERANCE || value > expected + TOLERANCE;
    endfunction

    task automatic fail(input string message);
        if (failures < SHOWN)
            $display("fail: %s", message);
        failures++;
    endtask

    // X and Z bits on every output
    task automatic count_unknowns(input string label, input logic [13:0] outputs, input string step);
        int count;
        count = 0;
        for (int i = 0; i < 14; i++)
            if ($isunknown(outputs[i]))
                count++;
        if (count != 0)
            $display("unknown: %s, %s, %0d outputs", label, step, count);
        unknown_outputs += count;
    endtask

    // one code at one enable
    task automatic check(input string label, input logic [13:0] outputs, input int code, input logic on);
        logic [5:0] want;
        real        i0;
        want = on ? code[5:0] : 6'b0;
        if (outputs !== {~on, on, ~want, want})
            fail($sformatf("%s code %0d EN %b: ENOB ENO BB B = %b", label, code, on, outputs));
        i0 = implied_i0(outputs);
        if (differs(i0, expected_i0(code, on)))
            fail($sformatf("%s code %0d EN %b: I0 %.1f ILSB, expected %.1f", label, code, on, i0,
                           expected_i0(code, on)));
        if (on && differs(f0_ratio(i0), f0_ratio(expected_i0(code, on))))
            fail($sformatf("%s code %0d: f0 ratio %.6f, expected %.6f", label, code, f0_ratio(i0),
                           f0_ratio(expected_i0(code, on))));
    endtask

    // a run that hangs stops here and prints no figures
    initial begin
        #1ms;
        $fatal(1, "ctrl_tb: time-out");
    end

    initial begin
        real rtl_previous;
        real gate_previous;

        // power-up, EN low, inputs driven
        enable = 1'b0;
        trim   = 6'b101010;
        #10;
        count_unknowns("rtl", rtl_outputs, "power-up, EN low, TRIM 42");
        count_unknowns("gates", gate_outputs, "power-up, EN low, TRIM 42");
        trim = 6'b010101;
        #10;
        count_unknowns("rtl", rtl_outputs, "EN low, TRIM 21");
        count_unknowns("gates", gate_outputs, "EN low, TRIM 21");

        // EN low holds every output with TRIM undriven
        trim = 6'bzzzzzz;
        #10;
        count_unknowns("rtl", rtl_outputs, "EN low, TRIM undriven");
        count_unknowns("gates", gate_outputs, "EN low, TRIM undriven");

        // every code, EN low
        for (int code = 0; code < 64; code++) begin
            trim = code[5:0];
            #10;
            check("rtl", rtl_outputs, code, 1'b0);
            check("gates", gate_outputs, code, 1'b0);
        end

        // every code, EN high; f0 rises at each step
        enable        = 1'b1;
        rtl_previous  = 0.0;
        gate_previous = 0.0;
        for (int code = 0; code < 64; code++) begin
            trim = code[5:0];
            #10;
            check("rtl", rtl_outputs, code, 1'b1);
            check("gates", gate_outputs, code, 1'b1);
            if (f0_ratio(implied_i0(rtl_outputs)) <= rtl_previous)
                fail($sformatf("rtl code %0d: f0 does not rise", code));
            if (f0_ratio(implied_i0(gate_outputs)) <= gate_previous)
                fail($sformatf("gates code %0d: f0 does not rise", code));
            rtl_previous  = f0_ratio(implied_i0(rtl_outputs));
            gate_previous = f0_ratio(implied_i0(gate_outputs));
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
