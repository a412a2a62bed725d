* no_subckt, nothing extracted
