[[corner]]
name =
