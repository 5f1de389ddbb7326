import json, re, sys
N = None
def grp(g):
    C = lambda i: f"C{4*g+i}"; M0, M1, Ng = f"M{2*g}", f"M{2*g+1}", f"N{g}"
    b = [[C(1),C(1)],["A0","A0B"],[M0,M0],[N,N],[Ng,Ng],["A1","A1B"],[M1,M1],["A0","A0B"],[C(3),C(3)]]
    t = [[C(0),C(0)],["A0B","A0"],[M0,M0],["A1B","A1"],[Ng,Ng],[N,N],[M1,M1],["A0B","A0"],[C(2),C(2)]]
    return b, t
pad = int(sys.argv[1])
SEP = [[N,N]] + [[N,N],[N,N]] * pad
def cat(*segs):
    out = list(segs[0])
    for s in segs[1:]: out += SEP + list(s)
    return out
EMPTY3 = [[N,N],[N,N],[N,N]]
g = [grp(i) for i in range(4)]
bot = cat(g[0][0], [["N0","N0"],["A2B","A2"],["P0","P0"]], [["A2B","A2B"],["A2","A2"],["VGND","VPWR"]], g[1][0],
          [["P0","P0"],["A3B","A3"],["Y","Y"]], [["A0B","A0B"],["A0","A0"],["VGND","VPWR"],["A1","A1"],["A1B","A1B"]], g[2][0],
          [["N2","N2"],["A2B","A2"],["P1","P1"]], [["A3B","A3B"],["A3","A3"],["VGND","VPWR"]], g[3][0])
top = cat(g[0][1], [["N1","N1"],["A2","A2B"],["P0","P0"]], EMPTY3, g[1][1],
          [["P1","P1"],["A3","A3B"],["Y","Y"]], [["YB","YB"],["Y","Y"],["VGND","VPWR"],["YB","YB"],["X","X"]], g[2][1],
          [["N3","N3"],["A2","A2B"],["P1","P1"]], EMPTY3, g[3][1])
print(len(bot), len(top))
src = {"cell": "lut4_1", "generator": "procedural",
       "note": "rows written by hand, column-aligned as in rmux8_2: four groups of four inputs (levels 1-2) share M and N in the same column of both rows; level 3 (A2) beside groups 0/1 and 2/3, level 4 (A3) between groups 1 and 2",
       "wn": 0.42, "wp": 0.64, "rows": [bot, top]}
text = json.dumps(src, indent=2)
text = re.sub(r'\[\s+("?[\w]+"?|null),\s+("?[\w]+"?|null)\s+\]', r'[\1, \2]', text)
open(sys.argv[2], "w").write(text + "\n")
