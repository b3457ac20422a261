`timescale 1ns / 1ps

// Behavioural model of the Eismark analog core as the sequencer sees it.
// Each power-up fills the 32 words with a seeded fingerprint, raises PORB
// and then RDY after the header's delays, and answers reads with CQ that is
// unknown from the rising CLK until the access time has passed.
module eismark_core_model #(
    parameter real ACCESS_NS = 5.0
) (
    input  logic       POWER,
    input  logic       CLK,
    input  logic       CEN,
    input  logic       CWE,
    input  logic [4:0] CA,
    input  logic [7:0] D,
    output logic [7:0] CQ,
    output logic       PORB,
    output logic       RDY
);

    real         porb_delay_ns = 100.0;
    real         rdy_delay_ns  = 3000.0;
    int unsigned seed          = 1;

    logic [7:0] memory [32];
    logic [7:0] powerup [32];
    logic [4:0] read_address;

    // Power-up fingerprint
    function automatic void fill_powerup();
        int unsigned state;
        state = seed;
        for (int word = 0; word < 32; word++) begin
            state = state * 1103515245 + 12345;
            powerup[word] = state[23:16];
            memory[word]  = powerup[word];
        end
    endfunction

    // Supply detector and header
    initial begin
        PORB = 1'b0;
        RDY  = 1'b0;
        CQ   = 'x;
        forever begin
            wait (POWER === 1'b1);
            fill_powerup();
            fork : powerup_sequence
                begin
                    #(porb_delay_ns) PORB = 1'b1;
                    #(rdy_delay_ns) RDY = 1'b1;
                end
                wait (POWER !== 1'b1);
            join_any
            disable powerup_sequence;
            wait (POWER !== 1'b1);
            PORB = 1'b0;
            RDY  = 1'b0;
            CQ   = 'x;
        end
    end

    // Access cycle
    always @(posedge CLK) begin
        if (PORB && RDY && CEN === 1'b1) begin
            if (CWE === 1'b1) begin
                memory[CA] <= D;
            end else if (CWE === 1'b0) begin
                read_address = CA;
                CQ = 'x;
                #(ACCESS_NS) CQ = memory[read_address];
            end
        end
    end

endmodule
