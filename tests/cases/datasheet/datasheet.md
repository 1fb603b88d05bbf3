# a datasheet's page

Text above the table.

<!-- results table: written by python/datasheet_table.py, not edited -->
an old table
<!-- end of the results table -->

Text below the table.
