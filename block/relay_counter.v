// Relay-Shift test block: a small counter in the VDDH (1.8 V) domain whose clock and count enable
// arrive from the VDDL domain (ports clk_l, en_l) through level shifters of the library.
// Which cell carries which signal is the library's choice, by role (cells/<family>/spec.tcl
// `block_role`): RS_CLOCK_CELL is the listed cell whose block_role is clock (lsclk_1), RS_ENABLE_CELL
// the one whose block_role is enable (lsup_1); block/block.mk resolves the roles from cells/library.tcl
// and block/synth.tcl defines the two macros. The level shifters are the only cells that see VDDL;
// every other port is at VDDH level.
module relay_counter #(parameter WIDTH = 4) (
    input  wire             clk_l,   // VDDL-level clock
    input  wire             en_l,    // VDDL-level count enable
    input  wire             rst_n,   // VDDH-level asynchronous reset, active low
    output reg  [WIDTH-1:0] q
);
    wire clk, en;
    `RS_CLOCK_CELL  u_ls_clk (.A(clk_l), .X(clk));
    `RS_ENABLE_CELL u_ls_en  (.A(en_l),  .X(en));

    always @(posedge clk or negedge rst_n)
        if (!rst_n)  q <= {WIDTH{1'b0}};
        else if (en) q <= q + 1'b1;
endmodule
