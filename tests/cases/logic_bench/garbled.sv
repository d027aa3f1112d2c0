module test_control (
    input logic sclk
