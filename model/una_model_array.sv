`timescale 1ns / 1ps
// una_model_array: the 16 x 16 cell array of una-sram (16 words of 16 una_bitcell each).
//
// A word takes wd when wl_flip rises, the instant the written cells have flipped (una_model_write).
// q is the addressed word as its Q nodes hold it; a word whose data is unknown (unk, from
// una_model_check) reads as X, and a word never written holds X, as a cell does at power-up.
module una_model_array (
    input  logic        wl_flip,  // rises when the written word's cells have flipped
    input  logic [3:0]  a,        // word address (the row whose WL opens)
    input  logic [15:0] wd,       // data written (X where the write is not valid)
    input  logic [15:0] unk,      // words whose data is unknown (timing violation, failed write)
    output logic [15:0] q         // Q of the addressed word
);
    logic [15:0] mem [16];

    always_ff @(posedge wl_flip) mem[a] <= wd;

    always_comb q = unk[a] ? 16'hxxxx : mem[a];
endmodule
