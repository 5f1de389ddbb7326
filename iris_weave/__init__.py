"""iris-weave: SKY130 standard cells for an embedded FPGA fabric.

Stages, each a sub-package or module a reader can follow in order:

    tech        process numbers (iris_weave.tech)
    cells       cell sources: definition.json, hand-written CDL (iris_weave.cells)
    layout      layout generation: procedural gdstk and lclayout paths
    signoff     Magic/KLayout DRC, netgen LVS, Magic extraction, XOR with the kit
    charz       ngspice benches (function check, characterisation)
    views       LEF, Liberty, Verilog, datasheet
"""
