#!/usr/bin/env python3
"""Netlist comparison."""
import sys


def parse(path):
    ports, pininfo, devices = None, None, {}
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith('**'):
            continue
        lower = line.lower()
        if lower.startswith('.subckt'):
            ports = line.split()[1:]
            continue
        if lower.startswith('*.pininfo'):
            pininfo = line.split()[1:]
            continue
        if line.startswith('*') or line.startswith('.'):
            continue

        # nodes, model and parameters
        tokens = line.split()
        params, rest = {}, []
        for token in tokens[1:]:
            if '=' in token:
                key, value = token.split('=', 1)
                params[key.lower()] = value
            else:
                rest.append(token)
        model, nodes = rest[-1], rest[:-1]
        if tokens[0] in devices:
            print(f'{path}: duplicate {tokens[0]}')
        devices[tokens[0]] = (tuple(nodes), model, params)
    return ports, pininfo, devices


def main(target_path, made_path):
    target_ports, target_info, target = parse(target_path)
    made_ports, made_info, made = parse(made_path)
    problems = 0

    # ports and pin directions
    if target_ports != made_ports:
        print(f'ports differ:\n  target {target_ports}\n  made   {made_ports}')
        problems += 1
    if target_info != made_info:
        print(f'note: PININFO differs:\n  target {target_info}\n  made   {made_info}')

    # devices
    for name in sorted(set(target) - set(made)):
        print(f'missing {name} {target[name]}')
        problems += 1
    for name in sorted(set(made) - set(target)):
        print(f'extra   {name} {made[name]}')
        problems += 1
    for name in sorted(set(target) & set(made)):
        if target[name] != made[name]:
            print(f'differs {name}\n  target {target[name]}\n  made   {made[name]}')
            problems += 1

    # nets
    target_nets = {net for device in target.values() for net in device[0]}
    made_nets = {net for device in made.values() for net in device[0]}
    if target_nets != made_nets:
        print(f'nets only in target {sorted(target_nets - made_nets)}, '
              f'only in made {sorted(made_nets - target_nets)}')
    print(f'{made_path}: {len(made)} devices, target {len(target)}, {problems} differences')
    return problems


if __name__ == '__main__':
    sys.exit(1 if main(sys.argv[1], sys.argv[2]) else 0)
