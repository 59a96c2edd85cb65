* aurbit: the whole entropy-source macro, schematic.
* Included by every bench (`.include cells/aurbit.spice`). The leaf blocks are
* included here for stand-alone use; ngspice keeps a subcircuit's first
* definition, so a bench run by signoff simulates the configured leaves.
*
* Ports:
*   CLK              10 MHz clock from the PMIC (always-on domain)
*   EN               macro enable, VDD domain (high = on)
*   TRIM_NAND7..0    signed trim word of the rising-edge NAND latch (static pins)
*   TRIM_NOR7..0     signed trim word of the falling-edge NOR latch (static pins)
*   QR QF BIT        NAND bit (held while CLK is low->high), NOR bit, and the
*                    double-rate stream, isolated to 0 while EN is low
*   (inside, the VVDD-domain copies are qr_v qf_v bit_v: SPICE folds case)
*   SO ALARM         test-mode scan output and alarm, through the isolation cells
*                    (the test-mode logic is not built yet: their inputs are tied
*                    to VSS here, listed in signoff/pending)
*   VDD VSS          1.2 V supply and ground
* Internal supply VVDD comes from the PMOS header; every block but iso is on VVDD.
* CW_* are estimated wire loads between blocks (plain capacitors standing for
* routing, sized from the planned floorplan: about 0.15 fF/um of Metal2); they
* are dropped when the blocks are drawn and extracted.
.include header.spice
.include bias.spice
.include clkbuf.spice
.include trim_decode.spice
.include trim_bank.spice
.include latch_nand.spice
.include latch_nor.spice
.include capture_ddr.spice
.include iso.spice

.subckt aurbit CLK EN TRIM_NAND7 TRIM_NAND6 TRIM_NAND5 TRIM_NAND4 TRIM_NAND3 TRIM_NAND2 TRIM_NAND1 TRIM_NAND0
+ TRIM_NOR7 TRIM_NOR6 TRIM_NOR5 TRIM_NOR4 TRIM_NOR3 TRIM_NOR2 TRIM_NOR1 TRIM_NOR0
+ QR QF BIT SO ALARM VDD VSS
XHDR EN VDD VVDD VSS header
XBIAS VBN VBP VVDD VSS bias
XCKB CLK CKL CKC VVDD VSS clkbuf
XDECN TRIM_NAND7 TRIM_NAND6 TRIM_NAND5 TRIM_NAND4 TRIM_NAND3 TRIM_NAND2 TRIM_NAND1 TRIM_NAND0
+ AN6 AN5 AN4 AN3 AN2 AN1 AN0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VVDD VSS trim_decode
XDECR TRIM_NOR7 TRIM_NOR6 TRIM_NOR5 TRIM_NOR4 TRIM_NOR3 TRIM_NOR2 TRIM_NOR1 TRIM_NOR0
+ AR6 AR5 AR4 AR3 AR2 AR1 AR0 BR7 BR6 BR5 BR4 BR3 BR2 BR1 BR0 VVDD VSS trim_decode
XBKN VBN VCN AN6 AN5 AN4 AN3 AN2 AN1 AN0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 GAN GBN VVDD VSS trim_bank
XBKR VBN VCR AR6 AR5 AR4 AR3 AR2 AR1 AR0 BR7 BR6 BR5 BR4 BR3 BR2 BR1 BR0 GAR GBR VVDD VSS trim_bank
XLNAND CKL VBN VCN GAN GBN XN YN DR VVDD VSS latch_nand
XLNOR CKL VBP GAR GBR XR YR DF VVDD VSS latch_nor
XCAP CKC DR DF qr_v qf_v bit_v VVDD VSS capture_ddr
XISO EN qr_v qf_v bit_v VSS VSS QR QF BIT SO ALARM VDD VSS iso
* estimated wire loads (the blocks are placed in layout/core.py's core, but
* the wires between them are not drawn)
* CKL runs to both latches side by side: ~60 um
CWCKL CKL VSS 9f
* CKC to the capture flop: ~30 um
CWCKC CKC VSS 4.5f
* bias lines across the latch pair: ~80 um each
CWVBN VBN VSS 12f
CWVBP VBP VSS 12f
* latch outputs to the capture flop: ~20 um
CWDR DR VSS 3f
CWDF DF VSS 3f
* gate lines from each bank to its latch: ~20 um each
CWGAN GAN VSS 3f
CWGBN GBN VSS 3f
CWGAR GAR VSS 3f
CWGBR GBR VSS 3f
* the regenerating nodes X, Y carry no estimate: their wiring is inside each
* drawn latch and comes with its extraction (1.9 to 2.0 fF a node)
* capture outputs to the isolation cells: ~20 um
CWQR qr_v VSS 3f
CWQF qf_v VSS 3f
CWBIT bit_v VSS 3f
.ends aurbit
