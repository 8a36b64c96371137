// tm_counter_cosim: tm_counter with its ports packed into one input and one output vector,
// for ngspice's d_cosim through Verilator (built by mk/logic.mk). Verilator may reorder
// separate ports in the model it generates, and d_cosim maps its digital nodes to the ports
// in that order, so the ports are packed here into fixed vectors. In the d_cosim instance
// line a vector's bits are listed MSB first:
//   input  [3:0]  din  = {osc, tm_en, rst_n, clk_ref}   -> [osc tm_en rst_n clk_ref]
//   output [13:0] dout = {tm_sw, valid, code[11:0]}     -> [tm_sw valid code11 ... code0]
// Not part of the synthesised logic (the flow takes tm_counter alone).

module tm_counter_cosim (
    input  logic [3:0]  din,
    output logic [13:0] dout
);
    tm_counter u_counter (
        .clk_ref (din[0]),
        .rst_n   (din[1]),
        .tm_en   (din[2]),
        .osc     (din[3]),
        .code    (dout[11:0]),
        .valid   (dout[12]),
        .tm_sw   (dout[13])
    );
endmodule
