import os
import sys

from talshift.layers import LayerError
from talshift.netlist import NetlistError, subckt_ports
from talshift.rings import RingError, check_rings
from talshift.rules import RuleError, Rules
from talshift.template import TemplateError, derive, read_io_lef


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: rings.py GDS CELL PAD_PIN")
    gds, name, pad_pin = argv
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise RingError("SIGNOFF_NETLIST is not set")
        try:
            ports = subckt_ports(netlist, name)
        except NetlistError as error:
            raise RingError(str(error)) from None
        if pad_pin not in ports:
            raise RingError(f"{pad_pin} is no port of {name} in {netlist}")
        template = derive(Rules(), read_io_lef())
        gap = template.spans["ptap_vss"].low - template.spans["psd_rail"].low
        results = check_rings(gds, name, pad_pin, gap)
    except (RingError, TemplateError, RuleError, LayerError) as error:
        sys.exit(f"ring check of {name}: {error}")
    if not results:
        sys.exit(f"ring check of {name}: no device has a drain on {pad_pin}")
    for label, problems in results:
        for problem in problems:
            print(f"unringed {name}: {label}: {problem}", file=sys.stderr)
    print(f"unringed_devices = {sum(1 for _, problems in results if problems)}")


if __name__ == "__main__":
    main(sys.argv[1:])
