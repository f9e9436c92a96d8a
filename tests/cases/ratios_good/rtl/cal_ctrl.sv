module cal_ctrl #(
    parameter OFFSET = 11
) ();
endmodule
