import subprocess, sys, re, itertools
base = open('build/h_buffer/satin_buffer.base').read()
def make(p):
    s = base
    s = re.sub(r'xmp_in1 mirror fb tail tail sg13_hv_pmos w=\S+ l=\S+', f"xmp_in1 mirror fb tail tail sg13_hv_pmos w={p['wp']} l={p['lp']}", s)
    s = re.sub(r'xmp_in2 stage1 in tail tail sg13_hv_pmos w=\S+ l=\S+', f"xmp_in2 stage1 in tail tail sg13_hv_pmos w={p['wp']} l={p['lp']}", s)
    s = re.sub(r'(xmn_mirror\d \S+ mirror vssa vssa sg13_hv_nmos) w=\S+ l=\S+', rf"\1 w={p['wm']} l={p['lm']}", s)
    s = re.sub(r'xmn_out out stage1 vssa vssa sg13_hv_nmos w=\S+ l=\S+ ng=\S+', f"xmn_out out stage1 vssa vssa sg13_hv_nmos w={p['wo']} l={p.get('lo',p['lm'])} ng={p['ngo']}", s)
    s = re.sub(r'xr_zero stage1 zero vssa rppd w=\S+ l=\S+', f"xr_zero stage1 zero vssa rppd w=1u l={p['lr']}", s)
    s = re.sub(r'xc_miller zero out cap_cmim w=\S+ l=\S+', f"xc_miller zero out cap_cmim w={p['wc']} l={p['wc']}", s)
    open('cells/satin_buffer.spice','w').write(s)
def run(corners, benches=('buffer_loop','buffer_settle')):
    out = subprocess.run(['signoff','sim','build/h_buffer.toml',*benches,'--corner',corners,'-j','2'],capture_output=True,text=True).stdout
    res = {}
    for line in out.splitlines():
        m = re.match(r'(\S+) (\S+): (.*)', line)
        if m and m.group(1) in benches:
            figs = dict(re.findall(r'(\w+)=([-\d.e+]+)', m.group(3)))
            res.setdefault(m.group(2), {}).update(figs)
    return res
if __name__ == '__main__':
    p = dict(arg.split('=') for arg in sys.argv[2:])
    make(p)
    res = run(sys.argv[1])
    for c, f in res.items():
        print(c, 'pm', f.get('phase_margin_deg'), 'ugf', f.get('ugf_mhz'), 'sat', f.get('op_min_vds_minus_vdsat_mv'), 'settle', f.get('settle_error_uv'), 'noise', f.get('output_noise_uv'))
