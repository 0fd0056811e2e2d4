#!/usr/bin/env python3
"""TDC leaf cells: ring stage, window driver, bias, counter flops, matched delay and load."""

from schematic import main

LEAVES = {}

# The slow branch always runs from the vbp and vbn sources. The fast branch
# adds its drive only while the window is open, through switches at the rails.
LEAVES["tdc_stage"] = """
pins  in:i  out:o  fast:i  fastb:i  vbp:i  vbn:i  vdd:io  vss:io

name  device     d    g      s    b    W     L     nf  m  reason
# fast branch
MN1   nfet_01v8  out  in     fn   vss  1.3   0.15  1   1  fast branch
MN2   nfet_01v8  fn   fast   vss  vss  3.2   0.15  1   1  window switch, rail side
MP1   pfet_01v8  out  in     fp   vdd  2.8   0.15  1   1  rise matched to fall
MP2   pfet_01v8  fp   fastb  vdd  vdd  6.8   0.15  1   1  window switch, rail side

# slow branch
MN3   nfet_01v8  out  in     sn   vss  0.42  0.15  1   1  slow branch
MN4   nfet_01v8  sn   vbn    vss  vss  3.0   1.0   1   1  slow current
MP3   pfet_01v8  out  in     sp   vdd  0.84  0.15  1   1  slow branch
MP4   pfet_01v8  sp   vbp    vdd  vdd  6.0   1.0   1   1  slow current
"""

# phase buffer and inverter
LEAVES["tdc_buf"] = """
pins  in:i  out:o  vdd:io  vss:io

name  device     d    g   s    b    W     L     nf  m  reason
MN1   nfet_01v8  out  in  vss  vss  0.64  0.15  1   1  light load on ring
MP1   pfet_01v8  out  in  vdd  vdd  1.28  0.15  1   1  light load on ring
"""

LEAVES["tdc_inv"] = """
pins  a:i  y:o  vdd:io  vss:io

name  device     d  g  s    b    W     L     nf  m  reason
MN1   nfet_01v8  y  a  vss  vss  0.42  0.15  1   1  minimum
MP1   pfet_01v8  y  a  vdd  vdd  0.84  0.15  1   1  twice the pull-down
"""

# window driver
LEAVES["tdc_win"] = """
pins  win:i  fast:o  fastb:o  vdd:io  vss:io

name  device     d      g      s    b    W    L     nf  m  reason
MN1   nfet_01v8  fastb  win    vss  vss  3.0  0.15  1   1  drives seven pfet switches
MP1   pfet_01v8  fastb  win    vdd  vdd  6.0  0.15  1   1  drives seven pfet switches

MN2   nfet_01v8  fast   fastb  vss  vss  2.0  0.15  1   1  drives seven nfet switches
MP2   pfet_01v8  fast   fastb  vdd  vdd  4.0  0.15  1   1  drives seven nfet switches
"""

# bias
LEAVES["tdc_bias"] = """
pins  ibias:io  vbn:o  vdd:io  vss:io

name  device     d      g      s    b    W    L    nf  m  reason
MP1   pfet_01v8  ibias  ibias  vdd  vdd  2.0  1.0  1   1  diode for the bias sink
MP2   pfet_01v8  vbn    ibias  vdd  vdd  2.0  1.0  1   1  mirror into nfet diode
MN1   nfet_01v8  vbn    vbn    vss  vss  1.0  1.0  1   1  nfet diode
"""

# The delay matches one carry through a counter stage, and the load matches the
# gate of a counter clock inverter. The load has no output, so its drains are tied
# to the rails.
LEAVES["tdc_dly"] = """
pins  a:i  y:o  vdd:io  vss:io

name  device     d  g  s    b    W     L     nf  m  reason
MN1   nfet_01v8  m  a  vss  vss  0.42  0.15  1   1  tuned to a carry
MP1   pfet_01v8  m  a  vdd  vdd  0.84  0.15  1   1  tuned to a carry

MN2   nfet_01v8  y  m  vss  vss  0.42  0.15  1   1  tuned to a carry
MP2   pfet_01v8  y  m  vdd  vdd  0.84  0.15  1   1  tuned to a carry
"""

LEAVES["tdc_load"] = """
pins  a:i  vdd:io  vss:io

name  device     d    g  s    b    W     L     nf  m  reason
MN1   nfet_01v8  vss  a  vss  vss  0.42  0.15  1   1  as an inverter input
MP1   pfet_01v8  vdd  a  vdd  vdd  0.84  0.15  1   1  as an inverter input
"""

# counter flops
# Both are true single-phase clock flops that take d on the rising clock edge
# and give out its complement on qn. The toggle flop feeds qn back to d.
LEAVES["tdc_dff"] = """
pins  d:i  clk:i  qn:o  vdd:io  vss:io

name  device     d   g    s    b    W     L     nf  m  reason
# first stage
MP1   pfet_01v8  s1  d    vdd  vdd  2.0   0.15  1   1  wide, against two in series
MP2   pfet_01v8  x   clk  s1   vdd  2.0   0.15  1   1  wide, against two in series
MN1   nfet_01v8  x   d    vss  vss  0.42  0.5   1   1  long, x rises and falls alike

# second stage
MP3   pfet_01v8  y   clk  vdd  vdd  0.84  0.15  1   1  precharge
MN2   nfet_01v8  y   x    s2   vss  0.84  0.15  1   1  evaluate
MN3   nfet_01v8  s2  clk  vss  vss  0.84  0.15  1   1  evaluate

# output stage
MP4   pfet_01v8  qn  y    vdd  vdd  0.84  0.15  1   1  output stage
MN4   nfet_01v8  qn  clk  s3   vss  0.64  0.15  1   1  output stage
MN5   nfet_01v8  s3  y    vss  vss  0.64  0.15  1   1  output stage
"""

LEAVES["tdc_tff"] = """
pins  clk:i  qn:o  vdd:io  vss:io

name  device     d   g    s    b    W     L     nf  m  reason
# first stage
MP1   pfet_01v8  s1  qn   vdd  vdd  0.42  0.15  1   1  toggles, input is own output
MP2   pfet_01v8  x   clk  s1   vdd  0.42  0.15  1   1  stacked pull-up
MN1   nfet_01v8  x   qn   vss  vss  0.42  0.15  1   1  single pull-down

# second stage
MP3   pfet_01v8  y   clk  vdd  vdd  1.0   0.15  1   1  precharge
MN2   nfet_01v8  y   x    s2   vss  0.64  0.15  1   1  evaluate
MN3   nfet_01v8  s2  clk  vss  vss  0.64  0.15  1   1  evaluate

# output stage
MP4   pfet_01v8  qn  y    vdd  vdd  1.0   0.15  1   1  output stage
MN4   nfet_01v8  qn  clk  s3   vss  0.64  0.15  1   1  output stage
MN5   nfet_01v8  s3  y    vss  vss  0.64  0.15  1   1  output stage
"""

if __name__ == "__main__":
    main("tdc", LEAVES)
