# Test input: the hand sizes of the OTA first cut, a fixed case for the netlist writer

# w is the finger width in um, nf the fingers of one instance, count the
# instances repeated on each side or branch
dict create \
    pair      {w 10.0 l 1.0 nf 2 count 4} \
    tail      {w 4.0 l 2.0 nf 4 count 4} \
    sink      {w 3.0 l 2.0 nf 2 count 6} \
    sink_cmfb {w 3.0 l 2.0 nf 2 count 3} \
    ncasc     {w 10.0 l 2.0 nf 2 count 1} \
    pcasc     {w 20.0 l 2.0 nf 2 count 1} \
    psrc      {w 4.0 l 2.0 nf 2 count 5} \
    bias_n    {w 3.0 l 2.0 nf 2 count 1} \
    bias_ncr  {w 2.0 l 2.0 nf 2 count 1} \
    bias_nm   {w 3.0 l 2.0 nf 2 count 1} \
    bias_p    {w 4.0 l 2.0 nf 2 count 1} \
    bias_pcr  {w 4.0 l 2.0 nf 2 count 1} \
    bias_pm   {w 4.0 l 2.0 nf 2 count 1} \
    bias_cn   {w 1.0 l 4.0 nf 1 count 1} \
    bias_cp   {w 1.3 l 2.0 nf 1 count 1} \
    switch_n  {w 0.42 l 0.5} \
    switch_p  {w 2.0 l 0.5} \
    c_sense   {w 10.0 l 10.0} \
    c_switch  {w 5.0 l 5.0}
