// Relay-Shift test block: a small counter in the VDDH (1.8 V) domain whose clock and count enable
// arrive from the VDDL domain (ports clk_l, en_l) through lsup_1 level shifters.
// The lsup_1 instances are the only cells that see VDDL; every other port is at VDDH level.
module relay_counter #(parameter WIDTH = 4) (
    input  wire             clk_l,   // VDDL-level clock
    input  wire             en_l,    // VDDL-level count enable
    input  wire             rst_n,   // VDDH-level asynchronous reset, active low
    output reg  [WIDTH-1:0] q
);
    wire clk, en;
    lsup_1 u_ls_clk (.A(clk_l), .X(clk));
    lsup_1 u_ls_en  (.A(en_l),  .X(en));

    always @(posedge clk or negedge rst_n)
        if (!rst_n)  q <= {WIDTH{1'b0}};
        else if (en) q <= q + 1'b1;
endmodule
