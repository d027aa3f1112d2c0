`timescale 1ns / 1ps

module test_control_tb;

    localparam real HALF_PERIOD = 25.0;
    localparam real SETTLE = 10.0;

    `include "harness.svh"

    int failures = 0;
    int checks = 0;

    // what the bench expects of the register
    logic [4:0] model_shift = 5'b0;
    logic [4:0] model_mode = 5'b0;
    logic       breaking = 1'b0;

    wire [3:0] input_enables = {en_inj_neg, en_inj_pos, en_short, en_normal};
    wire [6:0] outputs = {pd, en_atb_n, en_atb_p, input_enables};

    function automatic logic [6:0] decode(logic [4:0] word, logic in_break);
        logic [3:0] inputs;
        logic [1:0] atb;
        inputs = 4'b0;
        atb = 2'b0;
        if (!word[4]) begin
            if (!in_break) inputs[word[1:0]] = 1'b1;
            if (word[3:2] == 2'b01) atb[0] = 1'b1;
            if (word[3:2] == 2'b10) atb[1] = 1'b1;
        end
        return {word[4], atb, inputs};
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t: %s", $time, what);
    endtask

    task automatic expect_outputs(string where);
        logic [6:0] wanted;
        wanted = decode(model_mode, breaking);
        checks++;
        if (outputs !== wanted)
            fail($sformatf("%s: outputs %b, expected %b (mode %b, break %b)",
                           where, outputs, wanted, model_mode, breaking));
        if (sdo !== model_shift[4])
            fail($sformatf("%s: sdo %b, expected %b", where, sdo, model_shift[4]));
    endtask

    // break-before-make, watched at every change of an enable: never two
    // input enables together, and during a strobe none but the new word's
    logic       strobing = 1'b0;
    logic [3:0] allowed_inputs = 4'b0;

    always @(outputs) begin
        #0.001;
        checks++;
        if ($countones(input_enables) > 1)
            fail($sformatf("input enables %b on together", input_enables));
        if (en_atb_p === 1'b1 && en_atb_n === 1'b1)
            fail("both ATB enables on");
        if (strobing && (input_enables & ~allowed_inputs) != 4'b0)
            fail($sformatf("input enables %b during the strobe, allowed %b",
                           input_enables, allowed_inputs));
    end

    task automatic shift_bit(logic bit_value);
        sdi = bit_value;
        #(HALF_PERIOD);
        sclk = 1'b1;
        model_shift = {model_shift[3:0], bit_value};
        #(SETTLE);
        expect_outputs("shift, clock high");
        #(HALF_PERIOD - SETTLE);
        sclk = 1'b0;
        #(SETTLE);
        expect_outputs("shift, clock low");
        #(HALF_PERIOD - SETTLE);
    endtask

    // one strobe pulse, then the clock stays low: the falling edge of the
    // pulse must apply the word on its own
    task automatic strobe(logic [4:0] word);
        load = 1'b1;
        #(HALF_PERIOD);
        sclk = 1'b1;
        breaking = 1'b1;
        allowed_inputs = decode(word, 1'b0);
        #(SETTLE);
        strobing = 1'b1;
        expect_outputs("strobe, clock high");
        #(HALF_PERIOD - SETTLE);
        sclk = 1'b0;
        #(SETTLE);
        model_mode = word;
        breaking = 1'b0;
        expect_outputs("strobe, clock low");
        load = 1'b0;
        #(HALF_PERIOD * 8);
        expect_outputs("clock stopped after the strobe");
        strobing = 1'b0;
    endtask

    task automatic write_word(logic [4:0] word);
        for (int bit_index = 4; bit_index >= 0; bit_index--) shift_bit(word[bit_index]);
        strobe(word);
    endtask

    // reset with the clock low, or high in the middle of a strobe
    task automatic apply_reset(logic clock_high);
        if (clock_high) begin
            load = 1'b1;
            #(HALF_PERIOD);
            sclk = 1'b1;
            breaking = 1'b1;
            #(SETTLE);
        end
        reset_n = 1'b0;
        model_shift = 5'b0;
        model_mode = 5'b0;
        breaking = 1'b0;
        #(SETTLE);
        expect_outputs("reset asserted");
        sclk = 1'b0;
        #(HALF_PERIOD);
        sclk = 1'b1;
        #(HALF_PERIOD);
        sclk = 1'b0;
        load = 1'b0;
        #(HALF_PERIOD);
        expect_outputs("clocked in reset");
        reset_n = 1'b1;
        #(HALF_PERIOD);
        expect_outputs("reset released");
    endtask

    // reset_n comes up unknown and is then driven low, as during the supply ramp
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1;
        reset_n = 1'b0;
        #(HALF_PERIOD * 4);
        reset_n = 1'b1;
        #(HALF_PERIOD * 2);
        expect_outputs("after power-up reset");

        // every ordered pair of words
        for (int from = 0; from < 32; from++) begin
            for (int to = 0; to < 32; to++) begin
                write_word(5'(from));
                write_word(5'(to));
            end
        end

        // reset from every mode, with the clock low and during a strobe
        for (int word = 0; word < 32; word++) begin
            write_word(5'(word));
            apply_reset(1'b0);
            write_word(5'(word));
            apply_reset(1'b1);
            write_word(5'(~word));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100ms;
        $display("FAIL: time-out");
        $fatal(1);
    end

endmodule
