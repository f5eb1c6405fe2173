// Stops with $fatal before it prints anything
module logic_fatal;
    initial begin
        #5;
        $fatal(1, "stopped");
    end
endmodule
