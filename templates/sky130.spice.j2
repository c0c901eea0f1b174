{#- Cells of the sine-shaping DAC on SKY130 -#}
{#- A layout gives the source and drain areas of a laid-out cell's transistor; the latch has none yet. -#}
{%- macro nmos(name, nodes, d, layout=none) -%}
{{ name }} {{ nodes }} {{ kit.devices.nmos }} W={{ d.w }} L={{ d.l }} nf={{ d.nf }}
{%- if layout %} {{ junctions(d.w, d.l, d.nf, layout) }}{% endif %}
{%- endmacro -%}
{%- macro pmos(name, nodes, d, fingers, layout) -%}
{{ name }} {{ nodes }} {{ kit.devices.pmos }} W={{ (d.w * fingers) | round(3) }} L={{ d.l }} nf={{ fingers }} {{ junctions(d.w * fingers, d.l, fingers, layout) }}
{%- endmacro -%}
{%- macro res(name, nodes, d) -%}
{{ name }} {{ nodes }} {{ kit.devices.resistor }} W={{ d.w }} L={{ d.l }}
{%- endmacro -%}
{%- macro units(name, drain, gate, count, d, layout=none) -%}
{{ name }} {{ drain }} {{ gate }} vss vss {{ kit.devices.nmos }} W={{ (d.w * count) | round(3) }} L={{ d.l }} nf={{ count }}
{%- if layout %} {{ junctions(d.w * count, d.l, count, layout) }}{% endif %}
{%- endmacro -%}
{%- set m = sizes.mixer -%}
{%- set b = sizes.buffer -%}
{%- set q = sizes.latch -%}
{%- set t = sizes.trim -%}
* {{ generator }}

.subckt sine_mixer clkdp clkdn bitp bitn outp outn ibias vdd vss
* bias diode and VB
{{ units('XMB0', 'ibias', 'ibias', 1, m.unit, 'whole') }}
{{ units('XMV', 'vb', 'ibias', m.vb_units, m.unit, 'whole') }}
{{ res('XRV', 'vdd vb vss', m.vb_res) }}
{{ nmos('XMCV', 'vss vb vss vss', m.vb_cap, 'whole') }}
* degenerated lower pair on CLKD, with a half tail on each side
{{ units('XMTA', 'srca', 'ibias', m.half_units, m.unit, 'halves') }}
{{ units('XMTB', 'srcb', 'ibias', m.half_units, m.unit, 'halves') }}
{{ res('XRS', 'srca srcb vss', m.degeneration) }}
{{ nmos('XM1', 'n1 clkdp srca vss', m.m12, 'singles') }}
{{ nmos('XM2', 'n2 clkdn srcb vss', m.m12, 'singles') }}
* switching pair on the bit-stream
{{ nmos('XM3', 'outp bitp n1 vss', m.m34, 'quad') }}
{{ nmos('XM4', 'outn bitn n1 vss', m.m34, 'quad') }}
* DC pair on VB
{{ nmos('XM5', 'outp vb n2 vss', m.m56, 'quad') }}
{{ nmos('XM6', 'outn vb n2 vss', m.m56, 'quad') }}
* neutralising pair, cross-coupled from the bit-stream
{{ nmos('XM7', 'outp bitn outp vss', m.m34, 'quad') }}
{{ nmos('XM8', 'outn bitp outn vss', m.m34, 'quad') }}
.ends sine_mixer

.subckt delay_buffer clkp clkn outp outn nbias vdd vss
{%- for stage in b.stage %}
{%- set index = loop.index0 %}
{%- set inp = 'clkp' if loop.first else 's%dp' % (index - 1) %}
{%- set inn = 'clkn' if loop.first else 's%dn' % (index - 1) %}
{%- set outp = 'outp' if loop.last else 's%dp' % index %}
{%- set outn = 'outn' if loop.last else 's%dn' % index %}
* stage {{ index + 1 }}
{{ res('XRL%d1' % index, 'vdd %s vss' % outn, stage.load) }}
{{ res('XRL%d2' % index, 'vdd %s vss' % outp, stage.load) }}
{%- if stage.pulldown is defined %}
{{ res('XRP%d1' % index, '%s vss vss' % outn, stage.pulldown) }}
{{ res('XRP%d2' % index, '%s vss vss' % outp, stage.pulldown) }}
{%- endif %}
{{ nmos('XMI%d1' % index, '%s %s src%da vss' % (outn, inp, index), stage.pair, 'whole') }}
{{ nmos('XMI%d2' % index, '%s %s src%db vss' % (outp, inn, index), stage.pair, 'whole') }}
{{ res('XRD%d' % index, 'src%da src%db vss' % (index, index), stage.degeneration) }}
{{ units('XMT%da' % index, 'src%da' % index, 'nbias', stage.half_units, m.unit, 'whole') }}
{{ units('XMT%db' % index, 'src%db' % index, 'nbias', stage.half_units, m.unit, 'whole') }}
{%- if stage.cap is defined %}
{{ nmos('XMC%d1' % index, 'vss %s vss vss' % outn, stage.cap, 'whole') }}
{{ nmos('XMC%d2' % index, 'vss %s vss vss' % outp, stage.cap, 'whole') }}
{%- endif %}
{%- endfor %}
.ends delay_buffer

.subckt trim_dac outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vss
* reference from ibias, mirrored down by the PMOS pair
{{ nmos('XMR', 'pr ibias vss vss', t.reference, 'whole') }}
{{ pmos('XMPD', 'pr pr vdd vdd', t.mirror, t.mirror_fingers, 'halves') }}
{{ pmos('XMPO', 'tr pr vdd vdd', t.mirror, 1, 'whole') }}
* unit array, the diode and 2**k units for bit k
{{ units('XMD', 'tr', 'tr', t.diode_units, t.unit, 'singles') }}
{%- for bit in range(5) %}
{{ units('XMU%d' % bit, 'd%d' % bit, 'tr', 2 ** bit, t.unit, 'singles') }}
{%- endfor %}
* bit switches, on at trimK = vdd
{%- for bit in range(5) %}
{{ nmos('XS%d' % bit, 't trim%d d%d vss' % (bit, bit), t.switch, 'whole') }}
{%- endfor %}
* sign pair: trim5 high sinks from outp, low lets the diode XSB sink from outn
{{ nmos('XSA', 'outp trim5 t vss', t.sign, 'whole') }}
{{ nmos('XSB', 'outn outn t vss', t.sign, 'whole') }}
.ends trim_dac

.subckt sine_shaper clkp clkn bitp bitn outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
xbuf clkp clkn clkdp clkdn ibias vdd vss delay_buffer
xmix clkdp clkdn bitp bitn outp outn ibias vdd vss sine_mixer
xtrim outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vss trim_dac
.ends sine_shaper

.subckt comparator_latch clkp clkn inp inn outp outn ibias vdd vss
* bias diode
XMB0 ibias ibias vss vss {{ kit.devices.nmos }} W={{ q.unit.w }} L={{ q.unit.l }} nf=1
* preamplifier
{%- for stage in range(q.pre_stages) %}
{%- set inp = 'inp' if loop.first else 'pre%dp' % (stage - 1) %}
{%- set inn = 'inn' if loop.first else 'pre%dn' % (stage - 1) %}
{{ res('XRP%d1' % stage, 'vdd pre%dn vss' % stage, q.pre_load) }}
{{ res('XRP%d2' % stage, 'vdd pre%dp vss' % stage, q.pre_load) }}
{%- set pair = q.pre_input if loop.first else q.pre_pair %}
{{ nmos('XMP%d1' % stage, 'pre%dn %s pret%d vss' % (stage, inp, stage), pair) }}
{{ nmos('XMP%d2' % stage, 'pre%dp %s pret%d vss' % (stage, inn, stage), pair) }}
{{ units('XMPT%d' % stage, 'pret%d' % stage, 'ibias', q.pre_units, q.unit) }}
{%- endfor %}
{%- set last = q.pre_stages - 1 %}
* master latch, transparent while the clock is low
{{ res('XRM1', 'vdd mn vss', q.master_load) }}
{{ res('XRM2', 'vdd mp vss', q.master_load) }}
{{ nmos('XMMK1', 'mtrack clkn mtail vss', q.clock_pair) }}
{{ nmos('XMMK2', 'mhold clkp mtail vss', q.clock_pair) }}
{{ nmos('XMM1', 'mn pre%dp mtrack vss' % last, q.master_pair) }}
{{ nmos('XMM2', 'mp pre%dn mtrack vss' % last, q.master_pair) }}
{{ nmos('XMM3', 'mn mp mhold vss', q.master_cross) }}
{{ nmos('XMM4', 'mp mn mhold vss', q.master_cross) }}
{{ units('XMMT', 'mtail', 'ibias', q.master_units, q.unit) }}
* slave latch, transparent while the clock is high
{{ res('XRS1', 'vdd outn vss', q.slave_load) }}
{{ res('XRS2', 'vdd outp vss', q.slave_load) }}
{{ nmos('XMSK1', 'strack clkp stail vss', q.slave_clock) }}
{{ nmos('XMSK2', 'shold clkn stail vss', q.slave_clock) }}
{{ nmos('XMS1', 'outn mp strack vss', q.slave_pair) }}
{{ nmos('XMS2', 'outp mn strack vss', q.slave_pair) }}
{{ nmos('XMS3', 'outn outp shold vss', q.slave_cross) }}
{{ nmos('XMS4', 'outp outn shold vss', q.slave_cross) }}
{{ units('XMST', 'stail', 'ibias', q.slave_units, q.unit) }}
.ends comparator_latch
