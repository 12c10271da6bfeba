* no cell: the divider deck needs none
