"""Writers: SI values in, Liberty/Verilog/SDF units out (converted here and nowhere else)."""
