module cal_ctrl #(
    parameter OFFSET = 8,
    parameter OFFSET = 9
) ();
endmodule
