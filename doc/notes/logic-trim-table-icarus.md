# Trim law table as an array parameter

The measured transconductor law was first typed in as an unpacked array localparam, then as a packed two-dimensional one. Icarus 13.0 rejects both ("sorry: unpacked array parameters are not supported yet", and the same for packed arrays) when it compiles rtl/pll_trim_law.sv. The table is now one flat 144-bit localparam, nine bits a trim code, indexed with a part select, which Icarus and Yosys (read_slang) both accept.
