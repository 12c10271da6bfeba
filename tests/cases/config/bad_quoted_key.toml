[[corner]]
"name" = "tt"
