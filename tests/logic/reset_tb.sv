`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 25.0;

    `include "harness.svh"

    wire [7:0] outputs = {sdo, pd, en_normal, en_short, en_inj_pos, en_inj_neg, en_atb_p, en_atb_n};
    int unknown = 0;

    task automatic count_unknown(string where);
        for (int index = 0; index < 8; index++) begin
            if ($isunknown(outputs[index])) begin
                unknown++;
                $display("UNKNOWN at %0t, %s: outputs %b", $time, where, outputs);
            end
        end
    endtask

    task automatic clock_pulse(logic load_value);
        load = load_value;
        #(HALF_PERIOD);
        sclk = 1'b1;
        #(HALF_PERIOD);
        sclk = 1'b0;
    endtask

    // the registers start unknown and reset_n comes up unknown before it is
    // driven low, so reset alone must make every output known
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1;
        reset_n = 1'b0;
        #(HALF_PERIOD * 2);
        count_unknown("reset held, clock idle");

        clock_pulse(1'b0);
        clock_pulse(1'b1);
        #(HALF_PERIOD);
        count_unknown("reset held, clocked");

        reset_n = 1'b1;
        #(HALF_PERIOD);
        count_unknown("reset released");

        // a strobe with nothing shifted applies the cleared word
        clock_pulse(1'b1);
        #(HALF_PERIOD);
        count_unknown("strobe after reset");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
