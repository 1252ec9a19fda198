"""The OpenROAD block that uses every bolide cell (flow/block): Liberty switch, flow run, CDL, DRC, LVS."""
