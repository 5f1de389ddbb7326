import json, re, sys
N = None
def grp(g):
    C = lambda i: f"C{4*g+i}"; M0, M1, Ng = f"M{2*g}", f"M{2*g+1}", f"N{g}"
    b = [[C(1),C(1)],["A0","A0B"],[M0,M0],[N,N],[Ng,Ng],["A1","A1B"],[M1,M1],["A0","A0B"],[C(3),C(3)]]
    t = [[C(0),C(0)],["A0B","A0"],[M0,M0],["A1B","A1"],[Ng,Ng],[N,N],[M1,M1],["A0B","A0"],[C(2),C(2)]]
    return b, t
pad = int(sys.argv[1])
SEP = [[N,N]] + [[N,N],[N,N]] * pad
# a well-tap column in the middle of a separator (broken gate columns either side)
TAP = ["VGND", "VPWR", {"tap": True}]
SEP_TAP = SEP[:pad] + [TAP] + SEP[pad + 1:]
def cat(*segs, taps=()):
    out = list(segs[0])
    for i, s in enumerate(segs[1:]): out += (SEP_TAP if i in taps else SEP) + list(s)
    return out
g = [grp(i) for i in range(4)]
L34b = [["N0","N0"],["A2B","A2"],["P0","P0"],["A3B","A3"],["Y","Y"],[N,N],["P1","P1"],["A2","A2B"],["N3","N3"]]
L34t = [["N1","N1"],["A2","A2B"],["P0","P0"],[N,N],["Y","Y"],["A3","A3B"],["P1","P1"],["A2B","A2"],["N2","N2"]]
INVb = [["A0B","A0B"],["A0","A0"],["VGND","VPWR"],["A1","A1"],["A1B","A1B"]]
INVt = [["A2B","A2B"],["A2","A2"],["VGND","VPWR"],["A3","A3"],["A3B","A3B"]]
BUFb = [["YB","YB"],["Y","Y"],["VGND","VPWR"]]
BUFt = [["X","X"],["YB","YB"],["VGND","VPWR"]]
order = sys.argv[3].split(",") if len(sys.argv) > 3 else "g0,g1,INV,L34,BUF,g2,g3".split(",")
blk = {"g0": g[0], "g1": g[1], "g2": g[2], "g3": g[3], "INV": (INVb, INVt), "L34": (L34b, L34t), "BUF": (BUFb, BUFt)}
# tap columns after these blocks (both rows at the same x): default after g0
# and after g2 (about 4 um in from each edge, 18 um apart), so every diffusion
# stays well within the latch-up distance (15 um) of a tap also when the cell
# abuts a mirrored copy of itself.  After g1 and BUF (8 um in) the router did
# not separate A1B, A2, A3, N1; after INV and L34, not A0B..A3B, N0, N2, P0.
after = sys.argv[4].split(",") if len(sys.argv) > 4 else ["g0", "g2"]
taps = [order.index(k) for k in after if k]
bot = cat(*[blk[k][0] for k in order], taps=taps); top = cat(*[blk[k][1] for k in order], taps=taps)
n = max(len(bot), len(top))
bot += [[N,N]] * (n - len(bot)); top += [[N,N]] * (n - len(top))
print(len(bot), len(top))
src = {"cell": "lut4_1", "generator": "procedural",
       "note": "rows written by hand (drafts/lut4_1/rows.py): four groups of four inputs (levels 1-2, A0/A1) column-aligned as in rmux8_2, their M and N nodes crossing the VPWR rail in li1; in the middle the select inverters, levels 3-4 (A2, A3; P0, P1, Y crossing the rail) and the output buffer; a well-tap column in both rows after g0 and after g2; select nets may lift to short vertical met2 segments",
       "wn": 0.42, "wp": 0.64, "met2": ["A0", "A0B", "A1", "A1B"], "rows": [bot, top]}
text = json.dumps(src, indent=2)
text = re.sub(r'\[\s+("?[\w]+"?|null),\s+("?[\w]+"?|null)\s+\]', r'[\1, \2]', text)
text = re.sub(r'\[\s+"VGND",\s+"VPWR",\s+\{\s+"tap": true\s+\}\s+\]', '["VGND", "VPWR", {"tap": true}]', text)
text = re.sub(r'\[\s+("[\w]+"),\s+("[\w]+"),\s+("[\w]+"),\s+("[\w]+")\s+\]', r'[\1, \2, \3, \4]', text)
open(sys.argv[2], "w").write(text + "\n")
