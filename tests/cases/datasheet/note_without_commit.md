# Note

| block | area |
|---|---|
