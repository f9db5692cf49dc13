"""Magic's flat extraction with the fingers of each transistor merged into one instance.

Magic writes one transistor per finger, which doubles the run time of every bench
that holds the pump. Fingers that share model, gate, bulk, length and both
diffusion nets become one instance with the summed width and nf fingers; each
diffusion net keeps its summed area and perimeter.
"""

import os
import sys
from collections import OrderedDict


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_device(line):
    words = line.split()
    nets, params = [], OrderedDict()
    for word in words[1:]:
        if '=' in word:
            key, value = word.split('=', 1)
            params[key.lower()] = value
        else:
            nets.append(word)
    return words[0], nets[:-1], nets[-1], params


def number(value):
    scale = {'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15}
    if value[-1].lower() in scale:
        return float(value[:-1]) * scale[value[-1].lower()]
    return float(value)


def merge(text, name):
    header, footer, mos, caps, other = [], [], OrderedDict(), OrderedDict(), []
    for line in logical_lines(text):
        if line.startswith('X'):
            name, nets, model, params = split_device(line)
            if len(nets) == 4:
                drain, gate, source, bulk = nets
                pair = tuple(sorted((drain, source)))
                key = (model, gate, bulk, pair, params['l'])
                group = mos.setdefault(key, {'w': 0.0, 'nf': 0, 'area': {}, 'perimeter': {}})
                group['w'] += number(params['w'])
                group['nf'] += int(number(params.get('m', '1')))
                for net, area, perimeter in ((drain, 'ad', 'pd'), (source, 'as', 'ps')):
                    group['area'][net] = group['area'].get(net, 0.0) + number(params.get(area, '0'))
                    group['perimeter'][net] = group['perimeter'].get(net, 0.0) + number(params.get(perimeter, '0'))
            else:
                key = (model, tuple(nets), params.get('w'), params.get('l'))
                caps[key] = caps.get(key, 0) + int(number(params.get('m', '1')))
        elif line.startswith('.subckt'):
            words = line.split()
            header.append(' '.join(['.subckt', name] + words[2:]))
        elif line.startswith('.ends') or line.startswith('.end'):
            footer.append(line)
        elif line.startswith('C'):
            other.append(line)
        elif line.startswith('*') or not line.strip():
            continue
        else:
            other.append(line)

    out = list(header)
    for index, ((model, gate, bulk, (drain, source), length), group) in enumerate(mos.items()):
        out.append('X%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g' % (
            index, drain, gate, source, bulk, model, group['w'], length, group['nf'],
            group['area'][drain], group['area'][source],
            group['perimeter'][drain], group['perimeter'][source]))
    for index, ((model, nets, width, length), count) in enumerate(caps.items()):
        out.append('XC%d %s %s w=%s l=%s m=%d' % (index, ' '.join(nets), model, width, length, count))
    out.extend(other)
    out.extend(footer)
    return '\n'.join(out) + '\n'


if __name__ == '__main__':
    with open(sys.argv[1]) as source:
        merged = merge(source.read(), os.path.basename(sys.argv[2]).split('.')[0])
    with open(sys.argv[2], 'w') as target:
        target.write(merged)
