lagoon_dsm review table
=======================

Each finding of the design review (DR-1 to DR-9), of the review of the first landing (L-1 to L-11) and
each case of the second review of the plan (C-1, C-2), with the bench, test or run that covers it and
its status. "signoff row" names a row of signoff/lagoon.toml (locked rows come from
signoff/lagoon.limits.toml); figures are schematic simulations at tt unless the line says otherwise, and
come from the bench named. Status: *closed* (the run shows it met), *open* (listed in signoff/pending),
*later* (the part is not built yet; listed in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 8 32 36 24

   * - finding
     - what it asks
     - bench, test or run
     - status
