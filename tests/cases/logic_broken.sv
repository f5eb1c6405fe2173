// Does not compile: the port list is never closed
module logic_broken (
    input  logic clk
    output logic q
;
endmodule
