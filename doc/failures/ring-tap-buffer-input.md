# Ring: tap buffer inputs left open

## 1 Case

The first extraction of the ring, `signoff extract signoff/nbm_ring.toml nbm_ring`, found 152 nets in the layout against 136 in the schematic. Every tap net lacked the two input gates of its buffer, which formed nets of their own.

## 2 Cause

The cell's TAP track ended at its last terminal, while the buffer's IN track started at the buffer's left edge, so the two tracks did not meet where the leaves abut.

## 3 Fix

A leaf's track can run to one side only. TAP runs to the cell's right edge and IN to the buffer's left edge, and the extraction matches with 317 devices and 21 ports.
