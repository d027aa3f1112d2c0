// rtl/test_control.sv with tests/faults/atb_code_11.patch applied, a deliberate test bug
module test_control (
    input  logic sclk,
    input  logic sdi,
    input  logic load,
    input  logic reset_n,
    output logic sdo,
    output logic pd,
    output logic en_normal,
    output logic en_short,
    output logic en_inj_pos,
    output logic en_inj_neg,
    output logic en_atb_p,
    output logic en_atb_n
);

    logic [4:0] shift_word;
    logic [4:0] mode_word;
    logic       request;
    logic       acknowledge;
    logic       break_active;
    logic       power_down;
    logic [1:0] atb_select;
    logic [1:0] input_select;
    logic       inputs_on;

    // shift on rising edges, strobe instead when load is high
    always_ff @(posedge sclk or negedge reset_n) begin
        if (!reset_n) begin
            shift_word <= 5'b00000;
            request    <= 1'b0;
        end else if (load) begin
            request    <= ~request;
        end else begin
            shift_word <= {shift_word[3:0], sdi};
        end
    end

    // apply the word on the falling edge of the same strobe pulse
    always_ff @(negedge sclk or negedge reset_n) begin
        if (!reset_n) begin
            mode_word   <= 5'b00000;
            acknowledge <= 1'b0;
        end else begin
            acknowledge <= request;
            if (request != acknowledge) begin
                mode_word <= shift_word;
            end
        end
    end

    assign break_active = request ^ acknowledge;
    assign sdo = shift_word[4];

    // decode
    assign power_down   = mode_word[4];
    assign atb_select   = mode_word[3:2];
    assign input_select = mode_word[1:0];
    assign inputs_on    = !power_down && !break_active;

    assign pd         = power_down;
    assign en_atb_p   = !power_down && atb_select[0];
    assign en_atb_n   = !power_down && atb_select[1];
    assign en_normal  = inputs_on && input_select == 2'b00;
    assign en_short   = inputs_on && input_select == 2'b01;
    assign en_inj_pos = inputs_on && input_select == 2'b10;
    assign en_inj_neg = inputs_on && input_select == 2'b11;

endmodule
