// Replica resonance over the filter's f0 at the trimmed code, 27 C and 1.8 V, read at tt with both drawn and extracted
`define REPLICA_K 1.01530
